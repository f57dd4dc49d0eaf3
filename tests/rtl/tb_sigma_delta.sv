// Sigma-delta testbench
`timescale 1ns/1ps
module tb_sigma_delta;
  `include "checks.svh"

  logic        clk_fb = 1'b0;
  logic        rst_n;
  logic [17:0] x;
  logic [5:0]  code_rise;
  logic [5:0]  code_fall;
  logic [62:0] fine_en;
  logic [62:0] fine_enb;

  zebrel_sigma_delta dut (
    .clk_fb(clk_fb), .rst_n(rst_n), .x(x), .code_rise(code_rise), .code_fall(code_fall)
  );

  zebrel_fine_decoder #(.PRESET_CODE(6'd32)) decoder (
    .clk_fb(clk_fb), .rst_n(rst_n), .code_rise(code_rise), .code_fall(code_fall),
    .fine_en(fine_en), .fine_enb(fine_enb)
  );

  always #10 clk_fb = ~clk_fb;

  function automatic int ones(input logic [62:0] value);
    int count;
    count = 0;
    for (int k = 0; k < 63; k++)
      count += int'(value[k]);
    return count;
  endfunction

  // Average the enabled units over 256 cycles, one sample in each half cycle
  task automatic measure(input int whole, input int fraction, output real mean, output int changes_at_fall,
                         output int shape_misses);
    int sum;
    int count;
    int last;
    x = 18'(whole * 4096 + fraction);
    repeat (2) @(posedge clk_fb);
    #5;
    sum = 0;
    changes_at_fall = 0;
    shape_misses = 0;
    last = ones(fine_en);
    for (int i = 0; i < 512; i++) begin
      if (i % 2 == 0)
        @(negedge clk_fb);
      else
        @(posedge clk_fb);
      #5;
      count = ones(fine_en);
      sum += count;
      if (i % 2 == 0 && count != last)
        changes_at_fall++;
      if (fine_en != 63'((64'd1 << count) - 64'd1) || fine_enb != ~fine_en)
        shape_misses++;
      last = count;
    end
    mean = sum / 512.0;
  endtask

  real mean;
  int  changes;
  int  shape_misses;
  int  fractions [8] = '{0, 1, 1024, 1229, 2048, 3072, 4080, 4095};
  real target;

  initial begin
    rst_n = 1'b0;
    x = 18'(32 * 4096);
    #1;
    check(ones(fine_en) == 32 && fine_enb == ~fine_en, "preset code 32 in reset");
    #30 rst_n = 1'b1;

    // Mean code against x
    $display("sigma-delta: mean of 256 cycles within 1/128 of x");
    foreach (fractions[i]) begin
      measure(32, fractions[i], mean, changes, shape_misses);
      target = 32.0 + fractions[i] / 4096.0;
      check(mean >= target - 1.0 / 128 && mean <= target + 1.0 / 128,
            $sformatf("x = %0.6f gives mean %0.6f", target, mean));
      check(shape_misses == 0, $sformatf("x = %0.6f: %0d samples not a thermometer", target, shape_misses));
    end

    // Both edges update the code
    $display("sigma-delta: both edges update");
    measure(20, 2048, mean, changes, shape_misses);
    check(changes == 256, $sformatf("x = 20.5 changes the code at all 256 falling edges, saw %0d", changes));

    // Hold at the top
    $display("sigma-delta: hold at 63");
    measure(62, 2048, mean, changes, shape_misses);
    check(mean >= 62.5 - 1.0 / 128 && mean <= 62.5 + 1.0 / 128, $sformatf("x = 62.5 gives mean %0.6f", mean));
    measure(63, 4095, mean, changes, shape_misses);
    check(mean == 63.0 && shape_misses == 0, $sformatf("x = 63.9998 holds 63, mean %0.6f", mean));
    measure(0, 0, mean, changes, shape_misses);
    check(mean == 0.0 && fine_enb == '1, $sformatf("x = 0 turns every unit off, mean %0.6f", mean));

    finish_test();
  end

endmodule
