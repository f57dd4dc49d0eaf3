// Band counter testbench
`timescale 1ns/1fs
module tb_band_counter;
  `include "checks.svh"

  logic        ref_clk = 1'b0;
  logic        clk_half = 1'b0;
  logic        rst_n;
  logic        half_rst_n;
  logic        ref_rst_n;
  logic [15:0] count;
  logic        stalled;
  int          stalls = 0;
  real         half_period = 40.0;
  int          seed = 11;

  zebrel_reset_sync half_reset (.clk(clk_half), .rst_n(rst_n), .rst_sync_n(half_rst_n));
  zebrel_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));

  zebrel_band_counter dut (
    .clk_half(clk_half), .half_rst_n(half_rst_n), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .count(count), .stalled(stalled)
  );

  // Count the reference cycles that flag a stalled count
  always @(posedge ref_clk) #0.5
    stalls += int'(stalled === 1'b1);

  // Reference at 50 MHz, clk_half with up to 0.3 ns of random jitter on each edge around its ideal time
  always #10 ref_clk = ~ref_clk;
  initial begin
    real ideal;
    real jitter;
    ideal = 3.3;
    forever begin
      ideal = ideal + half_period / 2;
      jitter = (int'($urandom(seed) % 601) - 300) * 0.001;
      #(ideal + jitter - $realtime);
      clk_half = ~clk_half;
    end
  end

  // Check each step of the count and a window of 256 reference cycles
  task automatic measure(input real period, input int windows, input string label);
    logic [15:0] last;
    logic [15:0] start;
    int          largest;
    int          bad_steps;
    int          bad_windows;
    real         expected;
    half_period = period;
    repeat (8) @(posedge ref_clk);
    expected = 256 * 20.0 / period;
    largest = $ceil(20.0 / period) + 1;
    bad_steps = 0;
    bad_windows = 0;
    for (int w = 0; w < windows; w++) begin
      #1;
      start = count;
      last = count;
      for (int i = 0; i < 256; i++) begin
        @(posedge ref_clk) #1;
        if (int'(16'(count - last)) > largest)
          bad_steps++;
        last = count;
      end
      if ($abs(real'(16'(count - start)) - expected) > 1.0) begin
        bad_windows++;
        $display("  %s: window %0d counts %0d against %0.2f", label, w, 16'(count - start), expected);
      end
    end
    check(bad_steps == 0, $sformatf("%s: every step 0 to %0d counts", label, largest));
    check(bad_windows == 0, $sformatf("%s: %0d windows within one count of %0.2f", label, windows, expected));
  endtask

  initial begin
    rst_n = 1'b0;
    #1;
    check(count == '0, "count 0 in reset");
    #50 rst_n = 1'b1;

    $display("band_counter: clk_half at 25, 72, 12.3 and 49.9 MHz");
    measure(40.0, 6, "25 MHz");
    measure(13.889, 6, "72 MHz");
    measure(81.3, 6, "12.3 MHz");
    measure(20.04, 6, "49.9 MHz");

    // Near lock clk_half advances every 2 reference cycles, and its edges slide through the sampling edges
    $display("band_counter: no stall flag at 24.97 to 25.03 MHz");
    stalls = 0;
    measure(40.05, 6, "24.97 MHz");
    measure(39.95, 6, "25.03 MHz");
    check(stalls == 0, $sformatf("stall flag in %0d of 3072 cycles near lock", stalls));

    // Run through the wrap of the 16-bit count
    $display("band_counter: through the wrap at 65536");
    half_period = 13.889;
    fork
      wait (count > 16'd64000);
      #1.0e6;
    join_any
    check(count > 16'd64000, $sformatf("count reaches 64000 within 1 ms, reads %0d", count));
    measure(13.889, 8, "72 MHz across the wrap");

    // Stop clk_half from lock and time the flag from its last edge
    $display("band_counter: clk_half stopped from 25 MHz");
    half_period = 40.0;
    repeat (40) @(posedge ref_clk);
    #0.5;
    check(!stalled, "no stall flag at 25 MHz");
    half_period = 1.0e6;
    begin
      logic [15:0] held;
      int          cycles;
      @(clk_half);
      cycles = 0;
      while (!stalled && cycles < 20) begin
        @(posedge ref_clk) #0.5;
        cycles++;
      end
      $display("  stall flag %0d reference cycles after the last clk_half edge", cycles);
      check(stalled && cycles <= 7, "stall flag within 7 reference cycles of the last edge");

      // Hold the count while clk_half stays stopped
      held = count;
      repeat (100) @(posedge ref_clk);
      check(count == held, "count holds while clk_half stops");
      check(stalled, "stall flag stays set");
    end

    finish_test();
  end

endmodule
