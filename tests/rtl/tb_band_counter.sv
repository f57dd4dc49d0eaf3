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
  real         half_period = 40.0;
  int          seed = 11;

  zebrel_reset_sync half_reset (.clk(clk_half), .rst_n(rst_n), .rst_sync_n(half_rst_n));
  zebrel_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));

  zebrel_band_counter dut (
    .clk_half(clk_half), .half_rst_n(half_rst_n), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .count(count)
  );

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

    // Run through the wrap of the 16-bit count
    $display("band_counter: through the wrap at 65536");
    half_period = 13.889;
    fork
      wait (count > 16'd64000);
      #1.0e6;
    join_any
    check(count > 16'd64000, $sformatf("count reaches 64000 within 1 ms, reads %0d", count));
    measure(13.889, 8, "72 MHz across the wrap");

    // Hold the count while clk_half stops
    $display("band_counter: clk_half stopped");
    half_period = 1.0e6;
    repeat (4) @(posedge ref_clk);
    begin
      logic [15:0] held;
      held = count;
      repeat (100) @(posedge ref_clk);
      check(count == held, "count holds while clk_half stops");
    end

    finish_test();
  end

endmodule
