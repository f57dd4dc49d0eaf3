// Reset testbench for unknown outputs
`timescale 1ns/1ps
module tb_reset;
  `include "checks.svh"

  logic        ref_clk = 1'b0;
  logic        clk_fb = 1'b0;
  logic        clk_half = 1'b0;
  logic        rst_n;
  logic [3:0]  bb = 'x;
  logic [3:0]  toggle = 'x;
  logic [7:0]  tdc_n = 'x, tdc_w = 'x, tdc_s = 'x, tdc_e = 'x;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic [62:0] coarse_en, coarse_enb, fine_en, fine_enb;
  logic [2:0]  div_p;
  logic        dco_en, ref_node, locked, lol, cal_fail, bad_write;

  zebrel_logic dut (
    .ref_clk(ref_clk), .clk_fb(clk_fb), .clk_half(clk_half), .rst_n(rst_n), .bb(bb), .toggle(toggle),
    .tdc_n(tdc_n), .tdc_w(tdc_w), .tdc_s(tdc_s), .tdc_e(tdc_e), .mesh_locked(1'b0), .addr(addr),
    .wdata(wdata), .we(we), .rdata(rdata), .coarse_en(coarse_en), .coarse_enb(coarse_enb),
    .fine_en(fine_en), .fine_enb(fine_enb), .div_p(div_p), .dco_en(dco_en), .ref_node(ref_node),
    .locked(locked), .lol(lol), .cal_fail(cal_fail), .bad_write(bad_write)
  );

  // Reference only, since clk_fb and clk_half stay stopped
  always #10 ref_clk = ~ref_clk;

  // Step the read address through every register
  always @(negedge ref_clk)
    if (!we)
      addr <= addr + 4'd1;

  string names [12] = '{"coarse_en", "coarse_enb", "fine_en", "fine_enb", "div_p", "dco_en", "ref_node",
                        "rdata", "locked", "lol", "cal_fail", "bad_write"};
  int    unknown [12];
  int    samples = 0;

  // Count the samples in which each output holds x or z
  task automatic sample;
    logic [11:0] flags;
    flags = {$isunknown(bad_write), $isunknown(cal_fail), $isunknown(lol), $isunknown(locked),
             $isunknown(rdata), $isunknown(ref_node), $isunknown(dco_en), $isunknown(div_p),
             $isunknown(fine_enb), $isunknown(fine_en), $isunknown(coarse_enb), $isunknown(coarse_en)};
    samples++;
    for (int i = 0; i < 12; i++)
      unknown[i] += int'(flags[i]);
  endtask

  task automatic write(input logic [3:0] where, input logic [15:0] value);
    @(negedge ref_clk);
    {addr, wdata, we} = {where, value, 1'b1};
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  int rise_cycle;

  initial begin
    foreach (unknown[i])
      unknown[i] = 0;
    $display("reset: unknown detector inputs, clk_fb and clk_half stopped, outputs sampled every 0.5 ns");
    #0.25 rst_n = 1'b0;
    #0.25;
    fork
      begin
        #99.5 rst_n = 1'b1;

        // Cold start until the acknowledgement times out
        $display("reset: cold start without clk_fb");
        rise_cycle = 0;
        while (!cal_fail && rise_cycle < 200) begin
          @(posedge ref_clk);
          rise_cycle++;
        end
        $display("  cal_fail %0d reference cycles after reset release", rise_cycle);
        check(cal_fail, "cal_fail after the acknowledgement timeout");
        repeat (20) @(posedge ref_clk);

        // Warm restart, a refused write and a disabled node
        $display("reset: warm restart, refused write and disable");
        write(4'd0, 16'h0033);
        repeat (100) @(posedge ref_clk);
        check(cal_fail && dco_en, "warm restart times out too");
        write(4'd12, 16'h0000);
        check(bad_write, "write to STATUS refused");
        write(4'd0, 16'h0002);
        repeat (20) @(posedge ref_clk);
        check(!dco_en, "enable low drops dco_en");
      end
      repeat (12000) begin
        sample();
        #0.5;
      end
    join
    for (int i = 0; i < 12; i++)
      check(unknown[i] == 0, $sformatf("%s unknown in %0d of %0d samples", names[i], unknown[i], samples));
    finish_test();
  end

endmodule
