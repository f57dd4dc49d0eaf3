// Sigma-delta testbench
`timescale 1ns/1ps
module tb_sigma_delta;
  `include "checks.svh"

  localparam real DCO_NS = 1000.0 / 600.0;
  localparam int  WINDOW = 6000;

  logic        clk_fb = 1'b1;
  logic        rst_n;
  logic [3:0]  divide = 4'd12;
  logic [3:0]  high_cycles;
  logic [3:0]  low_cycles;
  logic [17:0] x = 18'(32 * 4096);
  logic        carry_fall;
  logic        carry_rise;
  logic [23:0] fall_threshold;
  logic [7:0][23:0] fall_threshold_copies;
  logic [62:0] fine_en;
  logic [62:0] fine_enb;

  zebrel_phase_table phases (.divide(divide), .high(high_cycles), .low(low_cycles));

  zebrel_sigma_delta dut (
    .clk_fb(clk_fb), .rst_n(rst_n), .divide(divide), .whole(x[17:12]), .total_fraction(x[11:0]), .quotient_fraction(x[11:0]), .carry_fall(carry_fall),
    .carry_rise(carry_rise),
    .fall_threshold(fall_threshold), .fall_threshold_copies(fall_threshold_copies)
  );

  zebrel_fine_decoder #(.PRESET_CODE(6'd32)) decoder (
    .clk_fb(clk_fb), .rst_n(rst_n), .whole(x[17:12]), .fraction(x[11:6]), .fraction_copies({8{x[11:6]}}),
    .fall_threshold(fall_threshold), .fall_threshold_copies(fall_threshold_copies), .carry_rise(carry_rise),
    .carry_fall(carry_fall), .fine_en(fine_en), .fine_enb(fine_enb)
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

  function automatic int ones(input logic [62:0] value);
    return $countones(value);
  endfunction

  // Sample both polarities just after every edge and in mid-phase
  int pair_misses = 0;
  int shape_misses = 0;
  int samples = 0;

  task automatic sample_pair;
    samples++;
    if ((fine_en ^ fine_enb) != '1)
      pair_misses++;
    if (fine_en != 63'((64'd1 << ones(fine_en)) - 64'd1))
      shape_misses++;
  endtask

  // Compare every group's copy of the falling-edge threshold with the shared one after each rising edge
  int copy_misses = 0;

  always @(posedge clk_fb)
    #0.05 if (fall_threshold_copies != {8{fall_threshold}})
      copy_misses++;

  always @(clk_fb) begin
    #0.05 sample_pair();
    #(0.45 * DCO_NS * 4) sample_pair();
  end

  // Time-weighted code over a window of whole cycles, in code x DCO cycles, with the residue at both ends
  task automatic measure(input int value, output longint weighted, output int first, output int last,
                         output int peak);
    @(posedge clk_fb) #0.1;
    x = 18'(value);
    repeat (2) @(posedge clk_fb);
    #0.1;
    first = int'(dut.residue);
    peak = first;
    weighted = 0;
    for (int i = 0; i < WINDOW; i++) begin
      @(negedge clk_fb) #0.1;
      weighted += longint'(ones(fine_en)) * low_cycles;
      @(posedge clk_fb) #0.1;
      weighted += longint'(ones(fine_en)) * high_cycles;
      if (int'(dut.residue) > peak)
        peak = int'(dut.residue);
    end
    last = int'(dut.residue);
  endtask

  int  table_high [7] = '{4, 5, 6, 6, 7, 8, 9};
  int  table_low [7] = '{5, 5, 5, 6, 6, 6, 6};
  int  sweep [17] = '{0, 1, 2, 2047, 2048, 2049, 4094, 4095, 4096, 20 * 4096 + 1, 20 * 4096 + 2047,
                      20 * 4096 + 2048, 20 * 4096 + 2049, 20 * 4096 + 4095, 62 * 4096 + 4094, 62 * 4096 + 4095,
                      63 * 4096};
  int  divides [3] = '{9, 12, 15};
  longint weighted;
  int  first;
  int  last;
  int  peak;
  int  cycles;
  int  longer;
  real mean;
  real previous;
  real bound;
  int  exact_misses;
  int  near_misses;
  int  order_misses;
  int  peak_misses;
  int  changes;
  int  level;

  initial begin
    // Divider phase table
    $display("sigma-delta: phase table for N = 9 to 15");
    for (int n = 9; n <= 15; n++) begin
      divide = 4'(n);
      #1;
      check(int'(high_cycles) == table_high[n - 9] && int'(low_cycles) == table_low[n - 9],
            $sformatf("N = %0d has %0d high and %0d low DCO cycles", n, high_cycles, low_cycles));
    end

    foreach (divides[d]) begin
      divide = 4'(divides[d]);
      cycles = divides[d];
      rst_n = 1'b1;
      #0.5 rst_n = 1'b0;
      #1;
      check(fine_en == 63'((64'd1 << 32) - 64'd1) && fine_enb == ~fine_en, "preset code 32 in reset");
      #20 rst_n = 1'b1;
      #1;
      longer = (high_cycles > low_cycles) ? int'(high_cycles) : int'(low_cycles);
      bound = real'(longer) / (real'(WINDOW) * cycles);
      $display("sigma-delta: N = %0d (%0d high, %0d low), mean code over %0d cycles at %0d values of x", cycles,
               high_cycles, low_cycles, WINDOW, $size(sweep));

      // Sweep x upwards through both ends and the middle of a fine step
      exact_misses = 0;
      near_misses = 0;
      order_misses = 0;
      peak_misses = 0;
      previous = -1.0;
      foreach (sweep[i]) begin
        measure(sweep[i], weighted, first, last, peak);
        if (weighted * 4096 != longint'(WINDOW) * cycles * sweep[i] + first - last)
          exact_misses++;
        mean = real'(weighted) / (real'(WINDOW) * cycles);
        if (mean - sweep[i] / 4096.0 > bound || sweep[i] / 4096.0 - mean > bound)
          near_misses++;
        if (mean <= previous)
          order_misses++;
        if (peak >= (longer * 4096 + 1024))
          peak_misses++;
        previous = mean;
      end
      check(exact_misses == 0, $sformatf("N = %0d: weighted code sum misses x by more than the residue in %0d of %0d",
                                         cycles, exact_misses, $size(sweep)));
      check(near_misses == 0, $sformatf("N = %0d: mean farther than %0.2e from x in %0d of %0d", cycles, bound,
                                        near_misses, $size(sweep)));
      check(order_misses == 0, $sformatf("N = %0d: mean not rising with x at %0d steps", cycles, order_misses));
      check(peak_misses == 0, $sformatf("N = %0d: residue above the longer phase in %0d windows", cycles,
                                        peak_misses));
    end
    check(pair_misses == 0, $sformatf("fine_en and fine_enb agreed in %0d of %0d samples", pair_misses, samples));
    check(shape_misses == 0, $sformatf("fine_en not a thermometer in %0d of %0d samples", shape_misses, samples));

    // Both edges update the code at N = 12 and x = 20.5
    $display("sigma-delta: both edges update");
    divide = 4'd12;
    @(posedge clk_fb) #0.1;
    x = 18'(20 * 4096 + 2048);
    repeat (4) @(posedge clk_fb);
    #0.1;
    changes = 0;
    level = ones(fine_en);
    for (int i = 0; i < 64; i++) begin
      @(negedge clk_fb) #0.1;
      changes += int'(ones(fine_en) != level);
      level = ones(fine_en);
      @(posedge clk_fb) #0.1;
      level = ones(fine_en);
    end
    check(changes == 64, $sformatf("x = 20.5 changes the code at all 64 falling edges, saw %0d", changes));

    // Both polarities never agree, sampled every 10 ps over 20 cycles
    $display("sigma-delta: fine_en and fine_enb every 10 ps");
    pair_misses = 0;
    for (int i = 0; i < 40000; i++) begin
      #0.01;
      if ((fine_en ^ fine_enb) != '1)
        pair_misses++;
    end
    check(pair_misses == 0, $sformatf("fine_en and fine_enb agreed in %0d of 40000 samples", pair_misses));
    check(copy_misses == 0, $sformatf("a threshold copy differed from the shared threshold at %0d edges", copy_misses));

    finish_test();
  end

endmodule
