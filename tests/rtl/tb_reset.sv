// Reset testbench for unknown outputs
`timescale 1ns/1ps
module tb_reset;
  `include "checks.svh"

  localparam logic [3:0] DIVIDE = 4'd15;
  localparam logic [3:0] CTRL = 4'd0, STATUS = 4'd12;
  localparam real        DCO_NS = 20.0 / DIVIDE;
  localparam int         OUTPUTS = 13;

  logic        ref_clk = 1'b0;
  logic        clk_fb = 1'b0;
  logic        clk_half = 1'b0;
  logic        rst_n;
  logic [3:0]  bb = 'x;
  logic [3:0]  toggle = 'x;
  logic [7:0]  tdc_n = 'x, tdc_w = 'x, tdc_s = 'x, tdc_e = 'x;
  logic        mesh_locked = 'x;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic [62:0] coarse_en, coarse_enb, fine_en, fine_enb;
  logic [2:0]  div_p;
  logic        dco_en, ref_node, locked, lol, cal_fail, bad_write, link_en;
  logic [3:0]  high_cycles, low_cycles;

  // Cold start from reset with short measurement windows
  zebrel_logic #(.DIVIDE(DIVIDE), .CAL_WINDOW(4'd8)) dut (
    .ref_clk(ref_clk), .clk_fb(clk_fb), .clk_half(clk_half), .rst_n(rst_n), .bb(bb), .toggle(toggle),
    .tdc_n(tdc_n), .tdc_w(tdc_w), .tdc_s(tdc_s), .tdc_e(tdc_e), .mesh_locked(mesh_locked), .addr(addr),
    .wdata(wdata), .we(we), .rdata(rdata), .coarse_en(coarse_en), .coarse_enb(coarse_enb),
    .fine_en(fine_en), .fine_enb(fine_enb), .div_p(div_p), .dco_en(dco_en), .ref_node(ref_node),
    .locked(locked), .lol(lol), .cal_fail(cal_fail), .bad_write(bad_write), .link_en(link_en)
  );

  zebrel_phase_table phases (.divide(DIVIDE), .high(high_cycles), .low(low_cycles));

  // Reference at 50 MHz, rising at 10 ns + 20 k
  always #10 ref_clk = ~ref_clk;

  // clk_fb at 50 MHz with the divider's phases at N = 15, 3 ns after the reference, from time 0 until stopped.
  // clk_half halves it.
  bit running_fb = 1'b1;
  initial begin
    #13;
    while (running_fb) begin
      clk_fb = 1'b1;
      clk_half = ~clk_half;
      #(high_cycles * DCO_NS);
      clk_fb = 1'b0;
      #(low_cycles * DCO_NS);
    end
  end

  // Detector on channel N once valid: alternate errors of +1 and -1 2 ns after each clk_fb edge, with the
  // toggle flipping. The idle channels hold their power-up levels, taken as 0.
  bit detector_valid = 1'b0;
  bit flip = 1'b0;
  always @(posedge clk_fb)
    if (detector_valid)
      fork
        begin
          #2;
          flip = ~flip;
          bb = {3'b000, flip};
          {tdc_n, tdc_w, tdc_s, tdc_e} = '0;
          toggle = {3'b000, flip};
        end
      join_none

  // Step the read address through every register while the bus is free
  bit bus_busy = 1'b0;
  always @(negedge ref_clk)
    if (!bus_busy)
      addr <= addr + 4'd1;

  string names [OUTPUTS] = '{"coarse_en", "coarse_enb", "fine_en", "fine_enb", "div_p", "dco_en", "ref_node",
                             "rdata", "locked", "lol", "cal_fail", "bad_write", "link_en"};
  int    unknown [OUTPUTS];
  int    samples = 0;
  bit    sampling = 1'b1;

  // Count the samples in which each output holds x or z
  always #0.5
    if (sampling) begin
      logic [OUTPUTS-1:0] flags;
      flags = {$isunknown(link_en), $isunknown(bad_write), $isunknown(cal_fail), $isunknown(lol),
               $isunknown(locked), $isunknown(rdata), $isunknown(ref_node), $isunknown(dco_en),
               $isunknown(div_p), $isunknown(fine_enb), $isunknown(fine_en), $isunknown(coarse_enb),
               $isunknown(coarse_en)};
      samples++;
      for (int i = 0; i < OUTPUTS; i++)
        unknown[i] += int'(flags[i]);
    end

  task automatic write(input logic [3:0] where, input logic [15:0] value);
    bus_busy = 1'b1;
    @(negedge ref_clk);
    {addr, wdata, we} = {where, value, 1'b1};
    @(negedge ref_clk);
    we = 1'b0;
    bus_busy = 1'b0;
  endtask

  task automatic read(input logic [3:0] where, output logic [15:0] value);
    bus_busy = 1'b1;
    @(negedge ref_clk);
    addr = where;
    #1;
    value = rdata;
    bus_busy = 1'b0;
  endtask

  // Count reference cycles until a condition holds, giving up at a limit
  `define CYCLES_UNTIL(condition, limit, count) \
    count = 0; \
    while (!(condition) && count < (limit)) begin \
      @(posedge ref_clk); \
      count++; \
    end

  int          cycles;
  int          lol_cycles;
  logic [15:0] value;

  initial begin
    foreach (unknown[i])
      unknown[i] = 0;
    $display("reset: clk_fb and clk_half at the N = 15 phases from time 0, detector and mesh_locked unknown");
    rst_n = 1'b0;
    #100 rst_n = 1'b1;

    // Cold start with the detector unknown through the search and the measurement
    $display("reset: cold start, detector unknown until the measurement ends");
    wait (dut.sequencer.state == 4'd4);
    wait (dut.sequencer.state != 4'd4);
    detector_valid = 1'b1;
    $display("  detector valid %0.0f ns after reset release", $realtime - 100.0);
    `CYCLES_UNTIL(link_en === 1'b1, 4000, cycles)
    check(link_en === 1'b1 && locked === 1'b0,
          $sformatf("link_en %0d cycles after the detector became valid, at the first lock and before locked", cycles));
    `CYCLES_UNTIL(locked === 1'b1, 4000, cycles)
    check(locked === 1'b1 && lol === 1'b0 && link_en === 1'b1,
          $sformatf("locked %0d cycles later, after the closed-loop coarse step, with link_en still high", cycles));

    // Stop clk_fb and clk_half with the node locked
    $display("reset: clk_fb stopped in lock");
    @(posedge ref_clk);
    running_fb = 1'b0;
    wait (!clk_fb);
    @(posedge ref_clk);
    `CYCLES_UNTIL(lol === 1'b1, 32, lol_cycles)
    $display("  lol %0d reference cycles after the last clk_fb edge", lol_cycles);
    check(lol === 1'b1 && lol_cycles <= 8, "lol within 8 reference cycles of a stopped clk_fb");
    check(locked === 1'b0, "locked low with clk_fb stopped");
    check(link_en === 1'b1, "link_en stays high on lol");
    read(STATUS, value);
    check(value[1:0] == 2'b10, $sformatf("STATUS 0x%04x shows lol and no lock", value));

    // Disable, read STATUS, then restart without clk_fb until the handshake times out
    $display("reset: disable, then restart without clk_fb");
    write(CTRL, 16'h0002);
    repeat (4) @(posedge ref_clk);
    read(STATUS, value);
    check(!dco_en && value[7:4] == 4'd0 && value[1:0] == 2'b10 && !link_en,
          $sformatf("disabled: dco_en %b, STATUS 0x%04x, link_en %b", dco_en, value, link_en));
    write(CTRL, 16'h0023);
    `CYCLES_UNTIL(cal_fail === 1'b1, 200, cycles)
    check(cal_fail === 1'b1, $sformatf("cal_fail %0d cycles after the restart", cycles));
    read(STATUS, value);
    check(value[7:4] == 4'd7 && value[2] && !value[0], $sformatf("STATUS 0x%04x after the time-out", value));
    write(STATUS, 16'h0000);
    check(bad_write, "write to STATUS refused");
    repeat (20) @(posedge ref_clk);

    sampling = 1'b0;
    for (int i = 0; i < OUTPUTS; i++)
      check(unknown[i] == 0, $sformatf("%s unknown in %0d of %0d samples", names[i], unknown[i], samples));
    finish_test();
  end

  // Give up on a hang
  initial begin
    #400000;
    $display("reset: no end after 400 us");
    check(1'b0, "test finished in time");
    finish_test();
  end

endmodule
