// Node logic testbench
`timescale 1ns/1ps
module tb_logic;
  `include "checks.svh"

  localparam logic [3:0] CTRL = 4'd0, DIV = 4'd1, WEIGHT_UNI = 4'd2, KP = 4'd3, KI = 4'd4;
  localparam logic [3:0] CAL_COARSE = 4'd5, CAL_FINE = 4'd6, STATUS = 4'd7, ERROR = 4'd8;
  localparam logic [15:0] RESTART = 16'h0020, WARM = 16'h0010, UNIDIRECTIONAL = 16'h0004;
  localparam logic [15:0] ENABLE_NODE = 16'h0003;

  logic        ref_clk = 1'b0;
  logic        clk_fb = 1'b0;
  logic        rst_n;
  logic [3:0]  bb = '0;
  logic [7:0]  tdc_n = '0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic [62:0] coarse_en, coarse_enb, fine_en, fine_enb;
  logic [2:0]  div_p;
  logic        dco_en, ref_node, bad_write;
  logic [15:0] rdata;

  zebrel_logic dut (
    .ref_clk(ref_clk), .clk_fb(clk_fb), .rst_n(rst_n), .bb(bb), .tdc_n(tdc_n), .tdc_w(8'd0),
    .tdc_s(8'd0), .tdc_e(8'd0), .addr(addr), .wdata(wdata), .we(we), .coarse_en(coarse_en),
    .coarse_enb(coarse_enb), .fine_en(fine_en), .fine_enb(fine_enb), .div_p(div_p), .dco_en(dco_en),
    .ref_node(ref_node), .rdata(rdata), .bad_write(bad_write)
  );

  // Reference at 50 MHz, feedback clock high for a third of its period
  always #10 ref_clk = ~ref_clk;
  initial begin
    #7;
    forever begin
      clk_fb = 1'b1;
      #6.667;
      clk_fb = 1'b0;
      #13.333;
    end
  end

  task automatic write(input logic [3:0] where, input logic [15:0] value);
    @(negedge ref_clk);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  task automatic read(input logic [3:0] where, output logic [15:0] value);
    @(negedge ref_clk);
    addr = where;
    #1;
    value = rdata;
  endtask

  function automatic int ones(input logic [62:0] value);
    int count;
    count = 0;
    for (int k = 0; k < 63; k++)
      count += int'(value[k]);
    return count;
  endfunction

  // Average the fine code over some feedback cycles, sampling both phases
  task automatic fine_mean(input int cycles, output real mean);
    int sum;
    sum = 0;
    for (int i = 0; i < cycles; i++) begin
      @(posedge clk_fb) #3;
      sum += ones(fine_en);
      @(negedge clk_fb) #3;
      sum += ones(fine_en);
    end
    mean = sum / (2.0 * cycles);
  endtask

  logic [15:0] value;
  real         mean;
  real         earlier;
  bit          refused;
  int          active;

  initial begin
    rst_n = 1'b0;
    #95 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    // Reset values
    $display("logic: reset values");
    read(CTRL, value);
    check(value == 16'h0013, $sformatf("CTRL reads %h", value));
    read(DIV, value);
    check(value == 16'h0C0C, $sformatf("DIV reads %h", value));
    read(WEIGHT_UNI, value);
    check(value == 16'h0003, $sformatf("WEIGHT_UNI reads %h", value));
    read(KP, value);
    check(value == 16'h0021, $sformatf("KP reads %h", value));
    read(KI, value);
    check(value == 16'h0071, $sformatf("KI reads %h", value));
    read(CAL_COARSE, value);
    check(value == 16'd32, $sformatf("CAL_COARSE reads %h", value));
    read(CAL_FINE, value);
    check(value == 16'h8000, $sformatf("CAL_FINE reads %h", value));
    // Expect fine 31, since the first update at e = -1 has taken x to 31.75
    read(STATUS, value);
    check(value == 16'h081F, $sformatf("STATUS reads %h", value));
    check(div_p == 3'd4 && dco_en && ref_node && !bad_write, "div_p 4, dco_en, ref_node, no bad_write");

    // Refuse divide ratios outside 9 to 15
    $display("logic: divide ratio checks");
    active = 12;
    for (int n = 8; n <= 16; n++) begin
      write(DIV, 16'(n));
      refused = (n < 9 || n > 15);
      check(bad_write == refused, $sformatf("n = %0d sets bad_write to %0d", n, bad_write));
      check(div_p == 3'(active - 8), $sformatf("n = %0d leaves div_p until restart", n));
      write(CTRL, ENABLE_NODE | WARM | RESTART);
      repeat (2) @(posedge ref_clk);
      check(!bad_write, $sformatf("restart after n = %0d clears bad_write", n));
      if (!refused)
        active = n;
      check(div_p == 3'(active - 8), $sformatf("restart after n = %0d gives div_p %0d", n, div_p));
    end
    write(DIV, 16'd0);
    check(bad_write, "n = 0 sets bad_write");
    write(CTRL, 16'h000F);
    read(CTRL, value);
    check(value == 16'h0013 && bad_write, $sformatf("mode 3 is refused, CTRL reads %h", value));
    write(DIV, 16'd12);
    write(CTRL, ENABLE_NODE | WARM | RESTART);

    // Warm start from new codes with the loop idle
    $display("logic: warm start from coarse 10, fine 20.5");
    write(WEIGHT_UNI, 16'h0000);
    write(CTRL, ENABLE_NODE | UNIDIRECTIONAL | WARM);
    write(CAL_COARSE, 16'd10);
    write(CAL_FINE, 16'd20992);
    write(CTRL, ENABLE_NODE | UNIDIRECTIONAL | WARM | RESTART);
    repeat (2) @(posedge ref_clk);
    #1;
    check(ones(coarse_en) == 10 && coarse_enb == ~coarse_en, $sformatf("coarse code %0d", ones(coarse_en)));
    repeat (8) @(posedge clk_fb);
    fine_mean(64, mean);
    check(mean > 20.5 - 1.0 / 64 && mean < 20.5 + 1.0 / 64, $sformatf("fine mean %0.4f", mean));
    repeat (10) @(posedge ref_clk);
    read(STATUS, value);
    check(value == {4'd0, 6'd10, 6'd20}, $sformatf("STATUS reads %h", value));

    // A restart without warm start keeps the codes
    $display("logic: restart without warm start");
    write(CAL_COARSE, 16'd40);
    write(CTRL, ENABLE_NODE | UNIDIRECTIONAL | RESTART);
    repeat (4) @(posedge ref_clk);
    check(ones(coarse_en) == 10, $sformatf("coarse code stays 10, reads %0d", ones(coarse_en)));

    // Reference mode weighs channel N by 4 whatever WEIGHT_UNI holds
    $display("logic: reference mode and loop direction");
    bb = 4'b0001;
    tdc_n = 8'h00;
    fine_mean(4, earlier);
    write(CTRL, ENABLE_NODE | WARM);
    repeat (12) @(posedge ref_clk);
    read(ERROR, value);
    check(value == 16'd4, $sformatf("ERROR reads %0d quarters for e = +1", $signed(value)));
    fine_mean(100, mean);
    check(mean > earlier + 0.5, $sformatf("bb = 1 raises the fine code from %0.2f to %0.2f", earlier, mean));
    bb = 4'b0000;
    tdc_n = 8'h07;
    earlier = mean;
    fine_mean(100, mean);
    check(mean < earlier - 0.5, $sformatf("bb = 0 lowers the fine code from %0.2f to %0.2f", earlier, mean));
    repeat (12) @(posedge ref_clk);
    read(ERROR, value);
    check($signed(value) == -28, $sformatf("ERROR reads %0d quarters for e = -7", $signed(value)));
    write(CTRL, ENABLE_NODE | UNIDIRECTIONAL | WARM);
    repeat (12) @(posedge ref_clk);
    read(ERROR, value);
    check(value == 16'd0, $sformatf("unidirectional with zero weights reads %0d", $signed(value)));

    // Disable the oscillator
    write(CTRL, 16'h0002);
    check(!dco_en && ref_node, "enable clear drops dco_en");

    finish_test();
  end

endmodule
