// Reset testbench for unknown outputs
`timescale 1ns/1ps
module tb_reset;
  `include "checks.svh"

  logic        ref_clk = 1'b0;
  logic        clk_fb = 1'b0;
  logic        rst_n;
  logic [3:0]  bb;
  logic [7:0]  tdc_n, tdc_w, tdc_s, tdc_e;
  logic [62:0] coarse_en, coarse_enb, fine_en, fine_enb;
  logic [2:0]  div_p;
  logic        dco_en, ref_node, bad_write;
  logic [15:0] rdata;

  zebrel_logic dut (
    .ref_clk(ref_clk), .clk_fb(clk_fb), .rst_n(rst_n), .bb(bb), .tdc_n(tdc_n), .tdc_w(tdc_w),
    .tdc_s(tdc_s), .tdc_e(tdc_e), .addr(4'd7), .wdata(16'd0), .we(1'b0), .coarse_en(coarse_en),
    .coarse_enb(coarse_enb), .fine_en(fine_en), .fine_enb(fine_enb), .div_p(div_p), .dco_en(dco_en),
    .ref_node(ref_node), .rdata(rdata), .bad_write(bad_write)
  );

  // Reference from the start, feedback clock only once the oscillator would run
  always #10 ref_clk = ~ref_clk;
  initial begin
    #150;
    forever begin
      clk_fb = 1'b1;
      #6.667;
      clk_fb = 1'b0;
      #13.333;
    end
  end

  // Detector outputs change after each feedback edge
  int seed = 3;
  always @(posedge clk_fb) begin
    #2;
    bb = 4'($urandom(seed));
    {tdc_n, tdc_w, tdc_s, tdc_e} = {$urandom(seed)};
  end

  string names [9] = '{"coarse_en", "coarse_enb", "fine_en", "fine_enb", "div_p", "dco_en", "ref_node",
                       "rdata", "bad_write"};
  int    unknown [9] = '{0, 0, 0, 0, 0, 0, 0, 0, 0};
  int    samples = 0;

  // Count the samples in which each output is x or z
  task automatic sample;
    logic [8:0] flags;
    flags = {$isunknown(bad_write), $isunknown(rdata), $isunknown(ref_node), $isunknown(dco_en),
             $isunknown(div_p), $isunknown(fine_enb), $isunknown(fine_en), $isunknown(coarse_enb),
             $isunknown(coarse_en)};
    samples++;
    for (int i = 0; i < 9; i++)
      unknown[i] += int'(flags[i]);
  endtask

  initial begin
    $display("reset: rst_n low from time 0, outputs sampled every 0.5 ns for 5 us");
    rst_n = 1'b0;
    bb = 'x;
    {tdc_n, tdc_w, tdc_s, tdc_e} = 'x;
    #0.5;
    check(coarse_en == 63'((64'd1 << 32) - 1) && fine_en == 63'((64'd1 << 32) - 1),
          "preset codes 32 and 32 shown at 0.5 ns");
    fork
      begin
        #99.5 rst_n = 1'b1;
      end
      repeat (10000) begin
        sample();
        #0.5;
      end
    join
    foreach (names[i])
      check(unknown[i] == 0, $sformatf("%s unknown in %0d of %0d samples", names[i], unknown[i], samples));
    finish_test();
  end

endmodule
