// Thermometer decoder testbench
`timescale 1ns/1ps
module tb_decoders;
  `include "checks.svh"

  logic        clk = 1'b0;
  logic        rst_n;
  logic [5:0]  code_rise = '0;
  logic [5:0]  code_fall = '0;
  logic [62:0] fine_en;
  logic [62:0] fine_enb;
  logic        load = 1'b0;
  logic [5:0]  preset_code = '0;
  logic [5:0]  coarse_code;
  logic [62:0] coarse_en;
  logic [62:0] coarse_enb;

  zebrel_fine_decoder #(.PRESET_CODE(6'd17)) fine (
    .clk_fb(clk), .rst_n(rst_n), .code_rise(code_rise), .code_fall(code_fall),
    .fine_en(fine_en), .fine_enb(fine_enb)
  );

  zebrel_coarse #(.PRESET_COARSE(6'd45)) coarse (
    .ref_clk(clk), .rst_n(rst_n), .load(load), .preset_code(preset_code), .code(coarse_code),
    .coarse_en(coarse_en), .coarse_enb(coarse_enb)
  );

  always #10 clk = ~clk;

  // Unit k is on when k is below the code
  function automatic logic [62:0] thermometer(input int code);
    logic [62:0] value;
    for (int k = 0; k < 63; k++)
      value[k] = (k < code);
    return value;
  endfunction

  int fine_misses;
  int coarse_misses;

  initial begin
    $display("decoders: presets in reset");
    rst_n = 1'b0;
    #1;
    check(fine_en == thermometer(17) && fine_enb == ~thermometer(17), "fine preset 17");
    check(coarse_en == thermometer(45) && coarse_enb == ~thermometer(45) && coarse_code == 6'd45,
          "coarse preset 45");
    #30 rst_n = 1'b1;

    // Every fine code on the rising edge and another on the falling edge
    $display("decoders: fine codes 0 to 63 on both edges");
    fine_misses = 0;
    for (int code = 0; code < 64; code++) begin
      @(negedge clk) #1;
      code_rise = 6'(code);
      @(posedge clk) #1;
      if (fine_en != thermometer(code) || fine_enb != ~thermometer(code))
        fine_misses++;
      code_fall = 6'(63 - code);
      @(negedge clk) #1;
      if (fine_en != thermometer(63 - code) || fine_enb != ~thermometer(63 - code))
        fine_misses++;
    end
    check(fine_misses == 0, $sformatf("fine decoder missed %0d of 128 codes", fine_misses));

    // Every coarse code through a load
    $display("decoders: coarse codes 0 to 63");
    coarse_misses = 0;
    for (int code = 0; code < 64; code++) begin
      @(negedge clk);
      preset_code = 6'(63 - code);
      load = 1'b1;
      @(negedge clk);
      load = 1'b0;
      if (coarse_en != thermometer(63 - code) || coarse_enb != ~thermometer(63 - code) ||
          coarse_code != 6'(63 - code))
        coarse_misses++;
      preset_code = 6'(code);
      @(negedge clk);
      if (coarse_code != 6'(63 - code))
        coarse_misses++;
    end
    check(coarse_misses == 0, $sformatf("coarse decoder missed %0d of 128 checks", coarse_misses));

    finish_test();
  end

endmodule
