// Register block testbench
`timescale 1ns/1ps
module tb_regs;
  `include "checks.svh"

  localparam logic [3:0] CTRL = 4'd0, DIV = 4'd1, WEIGHT_UNI = 4'd2, WEIGHT_BI = 4'd3;
  localparam logic [3:0] KP = 4'd4, KI = 4'd5, KP_BI = 4'd6, KI_BI = 4'd7, LOCK = 4'd8;
  localparam logic [3:0] CAL = 4'd9, CAL_FINE = 4'd10, FPC = 4'd11, STATUS = 4'd12;
  localparam logic [3:0] CODES = 4'd13, ERROR = 4'd14, COUNT = 4'd15;
  localparam logic [15:0] RESTART = 16'h0020;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic        enable, ref_node, warm_start, restart, bad_write;
  logic [1:0]  mode;
  logic [3:0]  divide, cal_window;
  logic [7:0]  weight_uni, weight_bi, kp, ki, kp_bi, ki_bi, lock, fine_per_coarse, gain_scale;
  logic [5:0]  cal_coarse;
  logic [15:0] cal_fine;
  logic        measured = 1'b0;
  logic [7:0]  measured_fine_per_coarse = '0;
  logic [7:0]  measured_gain_scale = '0;
  logic        locked = 1'b0, lol = 1'b0, cal_fail = 1'b0, bidirectional = 1'b0, link_allow = 1'b0;
  logic [3:0]  state = '0;
  logic [3:0]  stopped = '0;
  logic [5:0]  coarse_code = '0, fine_code = '0;
  logic [8:0]  combined = '0;
  logic [15:0] count = '0;

  zebrel_regs dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .enable(enable), .ref_node(ref_node), .mode(mode), .warm_start(warm_start), .restart(restart),
    .divide(divide), .weight_uni(weight_uni), .weight_bi(weight_bi), .kp(kp), .ki(ki), .kp_bi(kp_bi),
    .ki_bi(ki_bi), .lock(lock), .cal_coarse(cal_coarse), .cal_window(cal_window), .cal_fine(cal_fine),
    .fine_per_coarse(fine_per_coarse), .gain_scale(gain_scale), .bad_write(bad_write),
    .measured(measured), .measured_fine_per_coarse(measured_fine_per_coarse),
    .measured_gain_scale(measured_gain_scale), .locked(locked), .lol(lol), .cal_fail(cal_fail),
    .state(state), .bidirectional(bidirectional), .link_allow(link_allow), .stopped(stopped), .coarse_code(coarse_code),
    .fine_code(fine_code), .combined(combined), .count(count)
  );

  always #10 ref_clk = ~ref_clk;

  task automatic write(input logic [3:0] where, input logic [15:0] value);
    @(negedge ref_clk);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  task automatic read(input logic [3:0] where, output logic [15:0] value);
    addr = where;
    #0.1;
    value = rdata;
  endtask

  task automatic expect_read(input logic [3:0] where, input logic [15:0] expected, input string label);
    logic [15:0] value;
    read(where, value);
    check(value == expected, $sformatf("%s, reads %h", label, value));
  endtask

  // Restart and check that bad_write clears
  task automatic clear_flag;
    write(CTRL, {10'd0, RESTART[5], warm_start, mode, ref_node, enable});
    @(negedge ref_clk);
  endtask

  // Write a value and compare refusal, read-back and flag with the expectation
  int misses;
  task automatic attempt(input logic [3:0] where, input logic [15:0] value, input bit refuse,
                         input logic [15:0] readable);
    logic [15:0] old_value;
    logic [15:0] new_value;
    @(negedge ref_clk);
    read(where, old_value);
    write(where, value);
    read(where, new_value);
    if (refuse ? (new_value != old_value || !bad_write) : (new_value != (value & readable) || bad_write)) begin
      misses++;
      if (misses <= 5)
        $display("  register %0d, value %h: read %h after %h, bad_write %0d", where, value, new_value,
                 old_value, bad_write);
    end
    if (bad_write)
      clear_flag();
  endtask

  function automatic int weight(input logic [1:0] code);
    return (code == 2'd3) ? 4 : int'(code);
  endfunction

  logic [15:0] value;
  logic [15:0] readback;
  int          accepted;

  initial begin
    rst_n = 1'b0;
    #35 rst_n = 1'b1;

    // Reset values come from the parameters
    $display("regs: reset values");
    expect_read(CTRL, 16'h0003, "CTRL enable and ref_node");
    expect_read(DIV, 16'h0C0C, "DIV 12 pending and in use");
    expect_read(WEIGHT_UNI, 16'h0003, "WEIGHT_UNI N at 4");
    expect_read(WEIGHT_BI, 16'h0003, "WEIGHT_BI N at 4");
    expect_read(KP, 16'h0021, "KP 1 x 2^-2");
    expect_read(KI, 16'h0071, "KI 1 x 2^-7");
    expect_read(KP_BI, 16'h0043, "KP_BI 3 x 2^-4");
    expect_read(KI_BI, 16'h00B1, "KI_BI 1 x 2^-11");
    expect_read(LOCK, 16'h0063, "LOCK 64 cycles within 3");
    expect_read(CAL, 16'h0A20, "CAL window 10, coarse 32");
    expect_read(CAL_FINE, 16'h8000, "CAL_FINE 32.0");
    expect_read(FPC, 16'h8078, "FINE_PER_COARSE 30.0, scale 1.0");
    check(!bad_write && !restart && divide == 4'd12, "no bad_write, no restart, n in use 12");

    // Status inputs appear at their bits
    $display("regs: read-only registers");
    {locked, lol, cal_fail, state, bidirectional, link_allow, stopped} = {1'b1, 1'b0, 1'b1, 4'd6, 1'b1, 1'b1, 4'b1010};
    expect_read(STATUS, 16'b0011_0101_0110_0101, "STATUS fields at their bits");
    {coarse_code, fine_code, combined, count} = {6'd45, 6'd17, -9'sd27, 16'd51234};
    expect_read(CODES, 16'h2D11, "CODES coarse 45, fine 17");
    expect_read(ERROR, 16'hFFE5, "ERROR -27 quarters sign-extended");
    expect_read(COUNT, 16'd51234, "COUNT 51234");
    {locked, lol, cal_fail, state, bidirectional, link_allow, stopped} = '0;

    // Writes to 12 to 15 are refused
    for (int where = 12; where < 16; where++) begin
      write(4'(where), 16'h0000);
      check(bad_write, $sformatf("write to %0d sets bad_write", where));
      expect_read(STATUS, 16'h0008, "STATUS shows bad_write");
      clear_flag();
      check(!bad_write, $sformatf("restart clears bad_write new_value the write to %0d", where));
    end

    // Restart is a one-cycle pulse that reads 0
    $display("regs: restart and control");
    fork
      write(CTRL, 16'h0023);
      begin
        @(posedge restart);
        @(negedge ref_clk);
        check(restart, "restart high new_value the write");
        @(negedge ref_clk);
        check(!restart, "restart lasts one cycle");
      end
    join
    expect_read(CTRL, 16'h0003, "restart bit reads 0");
    write(CTRL, 16'hFFD6);
    expect_read(CTRL, 16'h0016, "reserved CTRL bits ignored");
    check(!bad_write && !restart, "no bad_write and no restart from reserved bits");
    check(!enable && ref_node && mode == 2'd1 && warm_start, "enable 0, ref_node 1, mode 1, warm start");
    misses = 0;
    attempt(CTRL, 16'h000F, 1, 16'h001F);
    attempt(CTRL, 16'h002D, 1, 16'h001F);
    attempt(CTRL, 16'h000B, 0, 16'h001F);
    attempt(CTRL, 16'h0001, 0, 16'h001F);
    check(misses == 0, "mode 3 refused with or without restart, modes 2 and 0 taken");
    expect_read(CTRL, 16'h0001, "CTRL keeps its value after refused writes");
    write(CTRL, 16'h0003);

    // Divide ratio, where a read-modify-write carries the read-only field back
    $display("regs: divide ratio");
    misses = 0;
    for (int n = 0; n < 16; n++) begin
      @(negedge ref_clk);
      read(DIV, value);
      write(DIV, {value[15:4], 4'(n)});
      read(DIV, readback);
      if (bad_write != (n < 9) || divide != 4'd12 || readback != {8'h0C, 4'd0, (n < 9) ? value[3:0] : 4'(n)}) begin
        misses++;
        $display("  n = %0d: DIV reads %h, bad_write %0d", n, readback, bad_write);
      end
      if (bad_write)
        clear_flag();
      write(DIV, 16'h0C0C);
    end
    check(misses == 0, "DIV takes 9 to 15 with the read-only field written back, refuses 0 to 8");
    write(DIV, 16'h0F0A);
    expect_read(DIV, 16'h0C0A, "n = 10 pending, 12 in use");
    check(!bad_write && divide == 4'd12, "n in use stays 12 until restart");
    clear_flag();
    expect_read(DIV, 16'h0A0A, "restart takes n = 10");
    check(divide == 4'd10, "n in use 10");
    write(DIV, 16'h000C);
    clear_flag();

    // Weights must sum to 4
    $display("regs: weights");
    misses = 0;
    accepted = 0;
    for (int code = 0; code < 256; code++) begin
      bit valid;
      valid = weight(code[1:0]) + weight(code[3:2]) + weight(code[5:4]) + weight(code[7:6]) == 4;
      accepted += int'(valid);
      attempt(WEIGHT_UNI, {8'hA5, 8'(code)}, !valid, 16'h00FF);
      attempt(WEIGHT_BI, {8'h5A, 8'(code)}, !valid, 16'h00FF);
    end
    check(misses == 0, $sformatf("every weight code judged by its sum, %0d of 256 accepted", accepted));
    check(accepted == 23, "23 weight codes sum to 4");

    // Gains refuse a zero mantissa
    $display("regs: gains");
    misses = 0;
    for (int where = 4; where < 8; where++)
      for (int code = 0; code < 256; code++)
        attempt(4'(where), {8'hFF, 8'(code)}, code[3:0] == 4'd0, 16'h00FF);
    check(misses == 0, "KP, KI, KP_BI and KI_BI take every non-zero mantissa and refuse zero");

    // Lock threshold 1 to 13, window 2 to 10
    $display("regs: lock");
    misses = 0;
    for (int code = 0; code < 256; code++)
      attempt(LOCK, {8'h33, 8'(code)}, code[3:0] == 0 || code[3:0] > 13 || code[7:4] < 2 || code[7:4] > 10,
              16'h00FF);
    check(misses == 0, "LOCK refuses thresholds outside 1 to 13 and windows outside 2 to 10");

    // Calibration preset and window
    $display("regs: calibration");
    misses = 0;
    for (int window = 0; window < 16; window++)
      for (int coarse = 0; coarse < 256; coarse += 7)
        attempt(CAL, {4'hF, 4'(window), 8'(coarse)}, coarse > 63 || window < 8 || window > 12, 16'h0F3F);
    attempt(CAL, 16'h0840, 1, 16'h0F3F);
    attempt(CAL, 16'h0C3F, 0, 16'h0F3F);
    check(misses == 0, "CAL refuses coarse above 63 and windows outside 8 to 12");
    check(cal_coarse == 6'd63 && cal_window == 4'd12, "CAL fields out");
    attempt(CAL_FINE, 16'hFFFF, 0, 16'hFFFF);
    attempt(CAL_FINE, 16'h0000, 0, 16'hFFFF);
    attempt(CAL_FINE, 16'h5A5A, 0, 16'hFFFF);
    check(misses == 0 && cal_fine == 16'h5A5A, "CAL_FINE takes any value");

    // Fine codes per coarse step at least 4.0, gain scale not zero
    $display("regs: fine codes per coarse step and gain scale");
    misses = 0;
    for (int scale = 0; scale < 256; scale += 5)
      for (int fpc = 0; fpc < 256; fpc += 3)
        attempt(FPC, {8'(scale), 8'(fpc)}, fpc < 16 || scale == 0, 16'hFFFF);
    attempt(FPC, 16'h010F, 1, 16'hFFFF);
    attempt(FPC, 16'h0110, 0, 16'hFFFF);
    check(misses == 0, "FINE_PER_COARSE refuses below 4.0 and a zero scale");

    // The measurement writes register 11, and wins over a bus write in the same cycle
    $display("regs: measured values");
    @(negedge ref_clk);
    {measured, measured_fine_per_coarse, measured_gain_scale} = {1'b1, 8'd113, 8'd15};
    @(negedge ref_clk);
    measured = 1'b0;
    expect_read(FPC, 16'h0F71, "measurement writes 113 and 15");
    check(fine_per_coarse == 8'd113 && gain_scale == 8'd15, "measured fields out");
    @(negedge ref_clk);
    {addr, wdata, we} = {FPC, 16'h2020, 1'b1};
    {measured, measured_fine_per_coarse, measured_gain_scale} = {1'b1, 8'd100, 8'd17};
    @(negedge ref_clk);
    {we, measured} = '0;
    expect_read(FPC, 16'h1164, "measurement wins a shared cycle");

    // The flag holds until restart, through later good writes
    $display("regs: bad_write holds until restart");
    write(KP, 16'h0000);
    write(KP, 16'h0031);
    repeat (5) @(negedge ref_clk);
    expect_read(KP, 16'h0031, "good KP write after a refused one");
    check(bad_write, "bad_write holds through a later good write");
    write(CTRL, 16'h0003);
    check(bad_write, "a CTRL write without restart keeps bad_write");
    clear_flag();
    check(!bad_write, "restart clears bad_write");

    finish_test();
  end

endmodule
