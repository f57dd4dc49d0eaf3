// PI filter testbench
`timescale 1ns/1ps
module tb_pi;
  `include "checks.svh"

  localparam real LSB = 1.0 / 4096.0;
  localparam int  TOP = 64 * 4096 - 1;

  logic        clk_fb = 1'b0;
  logic        rst_n;
  logic        enable = 1'b0;
  logic        load = 1'b0;
  logic [15:0] preset_fine = 16'h8000;
  logic [3:0]  kp_mantissa = 4'd1;
  logic [3:0]  kp_shift = 4'd2;
  logic [3:0]  ki_mantissa = 4'd1;
  logic [3:0]  ki_shift = 4'd7;
  logic [8:0]  error = '0;
  logic [17:0] x;

  zebrel_pi #(.PRESET_FINE(16'h8000)) dut (
    .clk_fb(clk_fb), .rst_n(rst_n), .enable(enable), .load(load), .preset_fine(preset_fine),
    .kp_mantissa(kp_mantissa), .kp_shift(kp_shift), .ki_mantissa(ki_mantissa), .ki_shift(ki_shift),
    .error(error), .x(x)
  );

  always #10 clk_fb = ~clk_fb;

  // Reference in units of 2^-12, from real gains and errors, floored and clamped
  int reference_integrator;
  int reference_x;

  function automatic int step(input int mantissa, input int shift, input int quarters);
    real value;
    value = mantissa * (2.0 ** -shift) * (quarters / 4.0);
    return int'($floor(value / LSB));
  endfunction

  function automatic int clamp(input int value);
    return (value < 0) ? 0 : (value > TOP) ? TOP : value;
  endfunction

  // Run the filter for some cycles at one error and compare every cycle
  task automatic run(input int quarters, input int cycles, input string label);
    int misses;
    misses = 0;
    error = 9'(quarters);
    for (int i = 0; i < cycles; i++) begin
      @(posedge clk_fb) #1;
      reference_x = clamp(reference_integrator + step(kp_mantissa, kp_shift, quarters));
      reference_integrator = clamp(reference_integrator + step(ki_mantissa, ki_shift, quarters));
      if (int'(x) != reference_x || int'(dut.integrator) != reference_integrator)
        misses++;
    end
    check(misses == 0, $sformatf("%s: %0d of %0d cycles off the reference, last x %0.6f against %0.6f",
                                 label, misses, cycles, x * LSB, reference_x * LSB));
  endtask

  initial begin
    $display("pi: reset to the preset");
    rst_n = 1'b0;
    #1;
    check(x == 18'(32 * 4096) && dut.integrator == 18'(32 * 4096), "x and integrator at 32.0 in reset");
    #30 rst_n = 1'b1;
    enable = 1'b1;
    reference_integrator = 32 * 4096;

    // First cycle of a unit error with the default gains
    $display("pi: one cycle at e = +1 with Kp = 2^-2, Ki = 2^-7");
    run(4, 1, "first cycle");
    check(x == 18'(32 * 4096 + 1024), "x = 32 + 1/4 after one cycle");
    check(dut.integrator == 18'(32 * 4096 + 32), "integrator = 32 + 1/128 after one cycle");

    // Step responses with the default gains
    $display("pi: step responses with the default gains");
    run(4, 99, "e = +1");
    run(-28, 100, "e = -7");
    run(2, 50, "e = +0.5");

    // Bidirectional gains, where Ki terms fall below 2^-12 and are floored
    $display("pi: step responses with Kp = 3 x 2^-4, Ki = 2^-11");
    kp_mantissa = 4'd3;
    kp_shift = 4'd4;
    ki_shift = 4'd11;
    run(-3, 100, "e = -0.75");
    run(5, 100, "e = +1.25");

    // Clamp at both ends of the fine range
    $display("pi: saturation at both ends");
    kp_mantissa = 4'd15;
    kp_shift = 4'd0;
    ki_mantissa = 4'd15;
    ki_shift = 4'd0;
    run(240, 10, "e = +60 to the top");
    check(x == 18'(TOP) && dut.integrator == 18'(TOP), "x and integrator held at 63 + 4095/4096");
    run(-240, 10, "e = -60 to the bottom");
    check(x == 0 && dut.integrator == 0, "x and integrator held at 0");

    // Hold while disabled, and load the preset
    $display("pi: hold and load");
    enable = 1'b0;
    error = 9'd60;
    repeat (3) @(posedge clk_fb);
    #1;
    check(x == 0 && dut.integrator == 0, "disabled filter holds");
    preset_fine = 16'd20992;
    load = 1'b1;
    @(posedge clk_fb) #1;
    load = 1'b0;
    check(x == 18'(20992 * 4) && dut.integrator == 18'(20992 * 4), "load takes the preset 20.5");

    finish_test();
  end

endmodule
