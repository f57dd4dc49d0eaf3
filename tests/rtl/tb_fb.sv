// Feedback clock domain testbench
`timescale 1ns/1ps
module tb_fb;
  `include "checks.svh"

  localparam real DCO_NS = 1000.0 / 600.0;

  logic            clk_fb = 1'b1;
  logic            rst_n;
  logic [3:0]      divide = 4'd12;
  logic [3:0]      high_cycles;
  logic [3:0]      low_cycles;
  logic [3:0]      bb = '0;
  logic [3:0]      toggle = '0;
  logic [3:0][7:0] tdc = '0;
  logic            apply = 1'b0;
  logic [7:0]      weights = 8'h03;
  logic [11:0]     kp_mantissa = 12'd128;
  logic [4:0]      kp_shift = 5'd2;
  logic [11:0]     ki_mantissa = 12'd128;
  logic [4:0]      ki_shift = 5'd7;
  logic [3:0]      lock_threshold = 4'd3;
  logic [3:0]      lock_window = 4'd6;
  logic [7:0]      fine_per_coarse = 8'd120;
  logic            run = 1'b0;
  logic            track = 1'b0;
  logic            load = 1'b0;
  logic [5:0]      load_coarse = 6'd32;
  logic [15:0]     load_fine = 16'h8000;
  logic            clear = 1'b0;
  logic [62:0]     coarse_en, coarse_enb, fine_en, fine_enb;
  logic [5:0]      coarse_code;
  logic [5:0]      fine_code;
  logic [8:0]      combined;
  logic            locked;
  logic            lol;
  logic [3:0]      stopped;

  zebrel_phase_table phases (.divide(divide), .high(high_cycles), .low(low_cycles));

  zebrel_fb dut (
    .clk_fb(clk_fb), .rst_n(rst_n), .divide(divide), .bb(bb), .toggle(toggle), .tdc(tdc), .apply(apply),
    .weights(weights), .kp_mantissa(kp_mantissa), .kp_shift(kp_shift), .ki_mantissa(ki_mantissa),
    .ki_shift(ki_shift), .lock_threshold(lock_threshold), .lock_window(lock_window),
    .fine_per_coarse(fine_per_coarse), .run(run), .track(track), .load(load), .load_coarse(load_coarse),
    .load_fine(load_fine), .clear(clear), .coarse_en(coarse_en), .coarse_enb(coarse_enb), .fine_en(fine_en),
    .fine_enb(fine_enb), .coarse_code(coarse_code), .fine_code(fine_code), .combined(combined),
    .locked(locked), .lol(lol), .stopped(stopped)
  );

  // Run clk_fb with the divider's duty at 600 MHz for the N under test
  initial begin
    #10;
    forever begin
      clk_fb = 1'b0;
      #(low_cycles * DCO_NS);
      clk_fb = 1'b1;
      #(high_cycles * DCO_NS);
    end
  end

  // Detector: one error per channel for each comparison, 3 ns after the rising edge
  int         errors [4] = '{1, 1, 1, 1};
  logic [3:0] halted = '0;
  int         comparisons = 0;

  always @(posedge clk_fb) begin
    int taken [4];
    foreach (taken[c])
      taken[c] = errors[c];
    #3;
    comparisons++;
    for (int c = 0; c < 4; c++) begin
      int size;
      size = (taken[c] < 0) ? -taken[c] : taken[c];
      bb[c] = taken[c] > 0;
      tdc[c] = 8'((16'd1 << ((size - 1) / 2)) - 16'd1);
      if (!halted[c])
        toggle[c] = ~toggle[c];
    end
  end

  // Copy the configuration with a one-cycle apply pulse, holding the inputs around it
  task automatic configure(input logic with_load, input logic with_clear);
    @(negedge clk_fb);
    load = with_load;
    clear = with_clear;
    apply = 1'b1;
    @(negedge clk_fb);
    apply = 1'b0;
    load = 1'b0;
    clear = 1'b0;
  endtask

  task automatic set_errors(input int n, input int w, input int s, input int e);
    errors = '{n, w, s, e};
  endtask

  function automatic logic [62:0] thermometer(input int code);
    return 63'((64'd1 << code) - 64'd1);
  endfunction

  // Check both enable pairs every 50 ps
  int pair_misses = 0;
  int samples = 0;

  initial begin
    #1;
    forever begin
      #0.05;
      samples++;
      if ((fine_en ^ fine_enb) != '1 || (coarse_en ^ coarse_enb) != '1)
        pair_misses++;
    end
  end

  // Fail rather than hang when an expected edge never comes
  initial begin
    #1ms;
    check(1'b0, "testbench finished within 1 ms of simulated time");
    finish_test();
  end

  realtime edge_time;
  realtime code_time;
  realtime apply_edge;
  realtime coarse_time;
  realtime fine_time;
  logic [8:0] combined_seen;
  int first;
  int hits;

  initial begin
    $display("fb: reset");
    rst_n = 1'b1;
    #0.5 rst_n = 1'b0;
    #1;
    check(coarse_code == 6'd32 && fine_code == 6'd32 && coarse_en == thermometer(32) &&
          fine_en == thermometer(32), "codes at 32 and 32.0 in reset");
    check(!locked && !lol && stopped == 4'b1111 && combined == '0, "status clear in reset");
    check(!($isunknown(coarse_en) || $isunknown(coarse_enb) || $isunknown(fine_en) || $isunknown(fine_enb) ||
            $isunknown(coarse_code) || $isunknown(fine_code) || $isunknown(combined) || $isunknown(locked) ||
            $isunknown(lol) || $isunknown(stopped)), "no unknown output in reset");
    #20 rst_n = 1'b1;

    // Inputs without apply change nothing
    $display("fb: configuration waits for apply");
    set_errors(15, 15, 15, 15);
    run = 1'b1;
    load = 1'b1;
    load_coarse = 6'd10;
    load_fine = 16'd20 << 10;
    repeat (20) @(posedge clk_fb);
    #1;
    check(fine_code == 6'd32 && coarse_code == 6'd32 && dut.x == 18'(32 * 4096),
          "run, load and codes held without apply");
    load = 1'b0;

    // A load reaches both codes on the rising edge of apply and the enables on the next falling edge
    $display("fb: load through apply");
    run = 1'b0;
    load_coarse = 6'd20;
    load_fine = 16'd41216;
    @(negedge clk_fb);
    load = 1'b1;
    apply = 1'b1;
    @(posedge clk_fb);
    apply_edge = $realtime;
    #0.1;
    apply = 1'b0;
    load = 1'b0;
    check(coarse_code == 6'd20 && dut.x == 18'(41216 * 4), "codes loaded on the apply edge");
    check(coarse_en == thermometer(32) && fine_en == thermometer(32), "enables unchanged until the falling edge");
    @(coarse_en);
    coarse_time = $realtime;
    #0.01;
    check(coarse_en == thermometer(20), "coarse enables at 20");
    check($countones(fine_en) == 40 || $countones(fine_en) == 41, "first fine code 40 or 41 on the same edge");
    check(!clk_fb && coarse_time - apply_edge < high_cycles * DCO_NS + 0.01,
          $sformatf("enables move %0.3f ns after the apply edge, at its falling edge", coarse_time - apply_edge));

    // Latency: Kp = 1, Ki = 0, fraction 0, N at weight 4; comparison k reads +15, the others +1
    $display("fb: latency from comparison to code");
    kp_mantissa = 12'd128;
    kp_shift = 5'd0;
    ki_mantissa = 12'd0;
    ki_shift = 5'd0;
    weights = 8'h03;
    run = 1'b1;
    load_coarse = 6'd20;
    load_fine = 16'd32 << 10;
    set_errors(1, 1, 1, 1);
    configure(1'b1, 1'b1);
    repeat (4) @(posedge clk_fb);
    #1;
    check(fine_code == 6'd33 && $countones(fine_en) == 33, "x = 32 + 1 with e = +1");
    @(negedge clk_fb);
    set_errors(15, 1, 1, 1);
    @(posedge clk_fb);
    edge_time = $realtime;
    #0.1;
    set_errors(1, 1, 1, 1);
    @(posedge clk_fb) #0.1;
    combined_seen = combined;
    check($signed(combined_seen) == 60, $sformatf("combined error 15.0 registered one cycle after, read %0d/4",
                                                  $signed(combined_seen)));
    @(fine_en);
    code_time = $realtime;
    check($countones(fine_en) == 47, $sformatf("code 47 = 32 + 15, read %0d", $countones(fine_en)));
    check(code_time - edge_time > 2.5 * 12 * DCO_NS - 0.01 && code_time - edge_time < 2.5 * 12 * DCO_NS + 0.01,
          $sformatf("first code with the error %0.3f ns after the comparison, 2.5 cycles = %0.3f ns",
                    code_time - edge_time, 2.5 * 12 * DCO_NS));
    @(posedge clk_fb) #0.1;
    check($countones(fine_en) == 47, "code 47 also through the high phase after it");
    @(fine_en);
    check($countones(fine_en) == 33 && $realtime - code_time > 12 * DCO_NS - 0.01 &&
          $realtime - code_time < 12 * DCO_NS + 0.01, "back to 33 one cycle later");

    // At N = 15 the code follows at the falling edge two cycles and a high phase after the comparison
    divide = 4'd15;
    configure(1'b1, 1'b1);
    repeat (4) @(posedge clk_fb);
    @(negedge clk_fb);
    set_errors(-15, 1, 1, 1);
    @(posedge clk_fb);
    edge_time = $realtime;
    #0.1;
    set_errors(1, 1, 1, 1);
    @(fine_en);
    code_time = $realtime;
    check($countones(fine_en) == 17 &&
          code_time - edge_time > (30 + 9) * DCO_NS - 0.01 && code_time - edge_time < (30 + 9) * DCO_NS + 0.01,
          $sformatf("N = 15: code 17 after %0.3f ns, 2 cycles and 9 DCO cycles = %0.3f ns", code_time - edge_time,
                    39 * DCO_NS));
    divide = 4'd12;

    // A gain change without apply is not taken
    $display("fb: gains wait for apply");
    kp_shift = 5'd4;
    @(negedge clk_fb);
    set_errors(15, 1, 1, 1);
    repeat (4) @(posedge clk_fb);
    #0.1;
    check(fine_code == 6'd47, "Kp still 1 without apply");
    configure(1'b0, 1'b0);
    repeat (3) @(posedge clk_fb);
    #0.1;
    check(dut.x == 18'(32 * 4096 + 15 * 4096 / 16), "Kp = 1/16 after apply gives x = 32 + 15/16");
    kp_shift = 5'd2;
    ki_mantissa = 12'd128;
    ki_shift = 5'd7;

    // Two channels at +15 and -15 cancel in the sum but never lock
    $display("fb: N at +15 and W at -15");
    weights = 8'b0000_1010;
    load_fine = 16'd32 << 10;
    set_errors(15, -15, 1, 1);
    configure(1'b1, 1'b1);
    repeat (300) @(posedge clk_fb);
    #0.1;
    check(combined == '0 && fine_code == 6'd32, "combined error 0 and x still 32.0");
    check(!locked && !lol, "neither locked nor lol");

    // Lock with e = +-1 on N alone, then lose it when N stops
    $display("fb: lock, stopped channel and lol");
    weights = 8'h03;
    track = 1'b1;
    first = comparisons;
    configure(1'b1, 1'b1);
    hits = 0;
    fork
      begin
        while (!locked && comparisons - first < 300) begin
          @(negedge clk_fb);
          set_errors((comparisons % 2 == 0) ? 1 : -1, 15, 15, 15);
        end
      end
    join
    check(locked && !lol, $sformatf("locked after %0d comparisons with N within 1", comparisons - first));
    check(comparisons - first >= 64, "not before 64 cycles");
    halted = 4'b0001;
    repeat (3) @(posedge clk_fb);
    #0.1;
    check(stopped == 4'b0001 && combined == '0, "N reads stopped and feeds zero");
    repeat (10) @(posedge clk_fb);
    #0.1;
    check(lol && !locked, "lol after N stopped for 8 cycles, locked cleared");
    halted = 4'b0000;
    set_errors(1, 15, 15, 15);
    repeat (100) @(posedge clk_fb);
    #0.1;
    check(lol, "lol stays set");

    // Clear through apply
    configure(1'b0, 1'b1);
    #0.1;
    check(!lol && !locked, "clear drops lol and locked");

    // Run low holds x and idles the lock detector
    $display("fb: run low");
    run = 1'b0;
    configure(1'b0, 1'b1);
    first = int'(dut.x);
    set_errors(15, 15, 15, 15);
    repeat (100) @(posedge clk_fb);
    #0.1;
    check(int'(dut.x) == first && !locked, "x held and no lock while run is low");

    // Without a trusted register 11, step the coarse code out and back before locked rises
    $display("fb: locked waits for the closed-loop coarse step");
    run = 1'b1;
    track = 1'b0;
    load_coarse = 6'd20;
    load_fine = 16'(40 << 10);
    set_errors(1, 15, 15, 15);
    configure(1'b1, 1'b1);
    begin
      int cycles;
      int first_cycle;
      int coarse_seen [$];
      logic locked_early;
      logic lol_seen;
      cycles = 0;
      first_cycle = -1;
      locked_early = 1'b0;
      lol_seen = 1'b0;
      while (!locked && cycles < 2000) begin
        @(negedge clk_fb);
        set_errors((cycles % 2 == 0) ? 1 : -1, 15, 15, 15);
        if (coarse_seen.size() == 0 || coarse_seen[$] != int'(coarse_code))
          coarse_seen.push_back(int'(coarse_code));
        locked_early |= locked && dut.measuring;
        lol_seen |= lol;
        if (first_cycle < 0 && dut.first_locked)
          first_cycle = cycles;
        cycles++;
      end
      check(first_cycle >= 0 && cycles - first_cycle >= 256 + 1024 + 256,
            $sformatf("first lock %0d cycles before locked, ahead of the closed-loop coarse step",
                      cycles - first_cycle));
      check(locked && !lol_seen && !locked_early,
            $sformatf("locked %0d cycles after the start, never during the measurement, no lol", cycles));
      check(cycles >= 64 + 256 + 1024 + 256 + 64, "not before both averages, the settling and a fresh window");
      check(coarse_seen.size() == 3 && coarse_seen[0] == 20 && coarse_seen[1] == 21 && coarse_seen[2] == 20,
            $sformatf("coarse code took %0d values, up from fine 40 and back", coarse_seen.size()));
      check(dut.pi.integrator >= (27'(40) << 21) - (27'd1 << 19) &&
            dut.pi.integrator <= (27'(40) << 21) + (27'd1 << 19),
            $sformatf("integrator %0.3f after the return, within a quarter code of 40.0",
                      real'(dut.pi.integrator) / 2.0 ** 21));
    end

    check(pair_misses == 0, $sformatf("an enable pair agreed in %0d of %0d samples", pair_misses, samples));
    finish_test();
  end

endmodule
