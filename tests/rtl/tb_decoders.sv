// Thermometer decoder testbench
`timescale 1ns/1ps
module tb_decoders;
  `include "checks.svh"

  localparam real DCO_NS = 1000.0 / 600.0;

  // Falling-edge threshold vectors that carry from fraction 32 up: upper digits 4 to 7
  localparam logic [23:0] FROM_32 = {8'hF0, 8'h00, 8'h00};

  logic        clk_fb = 1'b1;
  logic        rst_n;
  logic [3:0]  divide = 4'd9;
  logic [3:0]  high_cycles;
  logic [3:0]  low_cycles;
  logic [5:0]  whole = '0;
  logic        carry_rise = 1'b0;
  logic        carry_fall;
  logic        fall_wanted = 1'b0;
  logic [5:0]  fraction = '0;
  logic [7:0][5:0] fraction_copies;
  logic [62:0] fine_en;
  logic [62:0] fine_enb;
  logic        load = 1'b0;
  logic [5:0]  load_code = '0;
  logic        step_up = 1'b0;
  logic        step_down = 1'b0;
  logic [5:0]  coarse_code;
  logic [62:0] coarse_en;
  logic [62:0] coarse_enb;

  zebrel_phase_table phases (.divide(divide), .high(high_cycles), .low(low_cycles));

  // Let the falling-edge carry of a group follow bit 5 of the group's fraction copy, and give only the group of
  // unit whole the wanted carry, so that a unit taking another group's decision is seen
  always_comb
    for (int g = 0; g < 8; g++)
      fraction_copies[g] = {fall_wanted ^ (g != int'(whole[5:3])), 5'd0};

  zebrel_fine_decoder #(.PRESET_CODE(6'd17)) fine (
    .clk_fb(clk_fb), .rst_n(rst_n), .whole(whole), .fraction(fraction), .fraction_copies(fraction_copies),
    .fall_threshold(FROM_32), .fall_threshold_copies({8{FROM_32}}), .carry_rise(carry_rise),
    .carry_fall(carry_fall), .fine_en(fine_en), .fine_enb(fine_enb)
  );

  zebrel_coarse #(.PRESET_COARSE(6'd45)) coarse (
    .clk_fb(clk_fb), .rst_n(rst_n), .load(load), .load_code(load_code), .step_up(step_up),
    .step_down(step_down), .code(coarse_code), .coarse_en(coarse_en), .coarse_enb(coarse_enb)
  );

  // Run clk_fb with the divider's duty at 600 MHz, N = 9
  initial begin
    #10;
    forever begin
      clk_fb = 1'b0;
      #(low_cycles * DCO_NS);
      clk_fb = 1'b1;
      #(high_cycles * DCO_NS);
    end
  end

  // Unit k is on when k is below the code
  function automatic logic [62:0] thermometer(input int code);
    logic [62:0] value;
    for (int k = 0; k < 63; k++)
      value[k] = (k < code);
    return value;
  endfunction

  // Check both enable pairs every 20 ps, and count where the coarse enables change
  int pair_misses = 0;
  int samples = 0;
  int coarse_changes_at_rise = 0;
  logic [62:0] coarse_last;

  initial begin
    #1;
    forever begin
      #0.02;
      samples++;
      if ((fine_en ^ fine_enb) != '1 || (coarse_en ^ coarse_enb) != '1)
        pair_misses++;
    end
  end

  always @(posedge clk_fb) begin
    coarse_last = coarse_en;
    #0.5;
    if (coarse_en != coarse_last)
      coarse_changes_at_rise++;
  end

  int fine_misses;
  int coarse_misses;

  initial begin
    $display("decoders: presets in reset");
    rst_n = 1'b1;
    #0.5 rst_n = 1'b0;
    #1;
    check(fine_en == thermometer(17) && fine_enb == ~thermometer(17), "fine preset 17");
    check(coarse_en == thermometer(45) && coarse_enb == ~thermometer(45) && coarse_code == 6'd45,
          "coarse preset 45");
    #20 rst_n = 1'b1;

    // Every fine code with and without its carry on the rising edge, then another on the falling edge
    $display("decoders: fine codes 0 to 63 with carries on both edges");
    fine_misses = 0;
    for (int code = 0; code < 64; code++)
      for (int carry = 0; carry < 2; carry++) begin
        int rise_code;
        int fall_code;
        rise_code = (code == 63) ? 63 : code + carry;
        fall_code = (code == 0) ? 0 : code - 1 + carry;
        @(negedge clk_fb) #1;
        whole = 6'(code);
        carry_rise = carry[0] && code != 63;
        @(posedge clk_fb) #1;
        if (fine_en != thermometer(rise_code) || fine_enb != ~thermometer(rise_code))
          fine_misses++;
        whole = 6'((code == 0) ? 0 : code - 1);
        fall_wanted = carry[0] && code != 0;
        @(negedge clk_fb) #1;
        if (fine_en != thermometer(fall_code) || fine_enb != ~thermometer(fall_code))
          fine_misses++;
        fall_wanted = 1'b0;
      end
    check(fine_misses == 0, $sformatf("fine decoder missed %0d of 256 codes", fine_misses));

    // The shared decision for the sigma-delta follows the shared fraction, and never at code 63
    $display("decoders: falling-edge carry for the sigma-delta");
    fine_misses = 0;
    for (int code = 0; code < 64; code += 9)
      for (int value = 0; value < 64; value += 5) begin
        whole = 6'(code);
        fraction = 6'(value);
        #1;
        if (carry_fall != (value >= 32 && code != 63))
          fine_misses++;
      end
    check(fine_misses == 0, $sformatf("shared carry missed %0d of 104 cases", fine_misses));

    // Every coarse code through a load, taken at the rising edge and driven at the falling edge
    $display("decoders: coarse loads of codes 0 to 63");
    coarse_misses = 0;
    for (int code = 0; code < 64; code++) begin
      @(negedge clk_fb) #1;
      load_code = 6'(63 - code);
      load = 1'b1;
      @(posedge clk_fb) #1;
      load = 1'b0;
      load_code = 6'(code);
      if (coarse_code != 6'(63 - code))
        coarse_misses++;
      @(negedge clk_fb) #1;
      if (coarse_en != thermometer(63 - code) || coarse_enb != ~thermometer(63 - code))
        coarse_misses++;
      @(negedge clk_fb) #1;
      if (coarse_code != 6'(63 - code))
        coarse_misses++;
    end
    check(coarse_misses == 0, $sformatf("coarse register missed %0d of 192 checks", coarse_misses));

    // Step the coarse code from 0 to 63 and back by one
    $display("decoders: coarse steps up and down");
    coarse_misses = 0;
    @(negedge clk_fb) #1;
    load_code = 6'd0;
    load = 1'b1;
    @(negedge clk_fb) #1;
    load = 1'b0;
    for (int code = 1; code < 64; code++) begin
      step_up = 1'b1;
      @(posedge clk_fb) #1;
      step_up = 1'b0;
      @(negedge clk_fb) #1;
      if (coarse_code != 6'(code) || coarse_en != thermometer(code) || coarse_enb != ~thermometer(code))
        coarse_misses++;
    end
    for (int code = 62; code >= 0; code--) begin
      step_down = 1'b1;
      @(posedge clk_fb) #1;
      step_down = 1'b0;
      @(negedge clk_fb) #1;
      if (coarse_code != 6'(code) || coarse_en != thermometer(code) || coarse_enb != ~thermometer(code))
        coarse_misses++;
    end
    check(coarse_misses == 0, $sformatf("coarse steps missed %0d of 126", coarse_misses));
    check(coarse_changes_at_rise == 0, $sformatf("coarse enables changed at %0d rising edges",
                                                 coarse_changes_at_rise));
    check(pair_misses == 0, $sformatf("an enable pair agreed in %0d of %0d samples", pair_misses, samples));

    finish_test();
  end

endmodule
