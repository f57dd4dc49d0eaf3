// Node logic testbench
`timescale 1ns/1fs
module tb_logic;
  `include "checks.svh"

  localparam logic [3:0] CTRL = 4'd0, DIV = 4'd1, WEIGHT_UNI = 4'd2, KP = 4'd4, KI = 4'd5;
  localparam logic [3:0] CAL = 4'd9, CAL_FINE = 4'd10, FPC = 4'd11, STATUS = 4'd12, CODES = 4'd13;
  localparam logic [3:0] ERROR = 4'd14, COUNT = 4'd15;
  localparam logic [15:0] RESTART = 16'h0020, WARM = 16'h0010, UNIDIRECTIONAL = 16'h0004;
  localparam logic [15:0] ENABLE_NODE = 16'h0003;
  localparam int SEARCH = 2, PICK = 3, MEASURE = 4, RUN = 5, FAILED = 7;
  localparam real LSB = 0.040;

  logic        ref_clk = 1'b0;
  logic        clk_fb;
  logic        clk_half;
  logic        rst_n;
  logic [3:0]  bb = '0;
  logic [3:0]  toggle = '0;
  logic [7:0]  tdc_n = '0;
  logic [7:0]  tdc_w = '0;
  logic        mesh_locked = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic [62:0] coarse_en, coarse_enb, fine_en, fine_enb;
  logic [2:0]  div_p;
  logic        dco_en, ref_node, locked, lol, cal_fail, bad_write;

  zebrel_logic dut (
    .ref_clk(ref_clk), .clk_fb(clk_fb), .clk_half(clk_half), .rst_n(rst_n), .bb(bb), .toggle(toggle),
    .tdc_n(tdc_n), .tdc_w(tdc_w), .tdc_s(8'd0), .tdc_e(8'd0), .mesh_locked(mesh_locked), .addr(addr),
    .wdata(wdata), .we(we), .rdata(rdata), .coarse_en(coarse_en), .coarse_enb(coarse_enb),
    .fine_en(fine_en), .fine_enb(fine_enb), .div_p(div_p), .dco_en(dco_en), .ref_node(ref_node),
    .locked(locked), .lol(lol), .cal_fail(cal_fail), .bad_write(bad_write)
  );

  // Reference at 50 MHz, rising at 10 ns + 20 k
  always #10 ref_clk = ~ref_clk;

  // A second node strapped for a warm start from coarse 20, fine 40.5, on its own clk_fb at 50 MHz
  logic        warm_fb = 1'b0;
  logic [62:0] warm_coarse, warm_fine;
  logic        warm_locked, warm_cal_fail;

  always begin
    #4 warm_fb = 1'b1;
    #10 warm_fb = 1'b0;
    #6;
  end

  zebrel_logic #(.WARM_START(1'b1), .PRESET_COARSE(6'd20), .PRESET_FINE(16'hA200)) warm_node (
    .ref_clk(ref_clk), .clk_fb(warm_fb), .clk_half(1'b0), .rst_n(rst_n), .bb(4'b0000),
    .toggle({3'b000, warm_fb}), .tdc_n(8'd0), .tdc_w(8'd0), .tdc_s(8'd0), .tdc_e(8'd0),
    .mesh_locked(1'b0), .addr(4'd0), .wdata(16'd0), .we(1'b0),
    /* verilator lint_off PINCONNECTEMPTY */
    .rdata(), .coarse_enb(), .fine_enb(), .div_p(), .dco_en(), .ref_node(), .lol(), .bad_write(),
    /* verilator lint_on PINCONNECTEMPTY */
    .coarse_en(warm_coarse), .fine_en(warm_fine), .locked(warm_locked), .cal_fail(warm_cal_fail)
  );

  // Oscillator with frequency f0 + coarse x coarse_step + fine x fine_step (MHz), read at every edge
  real f0 = 290.0;
  real coarse_step = 12.0;
  real fine_step = 0.426;
  int  divide = 12;
  int  high_cycles = 6;
  logic dco = 1'b0;
  logic dco_fb = 1'b0;
  logic dco_half = 1'b0;

  function automatic real frequency();
    return f0 + $countones(coarse_en) * coarse_step + $countones(fine_en) * fine_step;
  endfunction

  initial
    forever begin
      if (dco_en !== 1'b1)
        @(posedge dco_en);
      #(500.0 / frequency());
      dco = 1'b1;
      #(500.0 / frequency());
      dco = 1'b0;
    end

  // Divider: clk_fb high for high_cycles of every divide DCO cycles, clk_half halves it
  int dco_count = 0;
  always @(posedge dco) begin
    if (dco_count == 0) begin
      dco_fb <= 1'b1;
      dco_half <= ~dco_half;
    end else if (dco_count == high_cycles)
      dco_fb <= 1'b0;
    dco_count = (dco_count + 1) % divide;
  end

  // A stand-alone clk_fb with the same duty and a period stretched by a small ratio, for the crossing test
  bit  forced = 1'b0;
  real stretch = 1.0025;
  logic walk_fb = 1'b0;
  initial
    forever begin
      wait (forced);
      walk_fb = 1'b1;
      #(high_cycles / 0.6 * stretch);
      walk_fb = 1'b0;
      #((divide - high_cycles) / 0.6 * stretch);
    end

  assign clk_fb = forced ? walk_fb : dco_fb;
  assign clk_half = dco_half;

  // Detector on channel N: clk_fb against the nearest reference edge, outputs 2 ns after the later one
  real last_error = 0.0;

  task automatic detect(input real error, input real delay);
    int taps;
    #(delay);
    taps = $floor($abs(error) / LSB);
    if (taps > 8)
      taps = 8;
    bb[0] = error > 0.0;
    tdc_n = 8'((9'd1 << taps) - 9'd1);
    toggle[0] = ~toggle[0];
  endtask

  always @(posedge clk_fb)
    if (!forced) begin
      real edge_a;
      real edge_b;
      edge_a = $realtime;
      edge_b = 10.0 + 20.0 * $floor((edge_a - 10.0) / 20.0 + 0.5);
      last_error = edge_a - edge_b;
      fork
        detect(edge_a - edge_b, ((edge_b > edge_a) ? edge_b - edge_a : 0.0) + 2.0);
      join_none
    end else begin
      fork
        begin
          #2;
          {bb[1:0], tdc_w, tdc_n} = {2'b01, 8'd0, 8'd0};
          toggle[1:0] = ~toggle[1:0];
        end
      join_none
    end

  // Register bus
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

  // Poll STATUS every 16 cycles until the state is reached, and count reference cycles
  task automatic wait_state(input int wanted, input int limit, output int cycles);
    logic [15:0] value;
    cycles = 0;
    read(STATUS, value);
    while (int'(value[7:4]) != wanted && cycles < limit) begin
      repeat (15) @(negedge ref_clk);
      cycles += 16;
      read(STATUS, value);
    end
  endtask

  // Trace the codes the oscillator sees as each count window opens, and the cycle of each state change
  int   coarse_trace [$];
  int   window_misses = 0;
  int   state_cycle [8];
  int   ref_cycle = 0;
  logic [1:0] window_last = '0;
  logic [3:0] state_last = '0;

  always @(posedge ref_clk) begin
    ref_cycle++;
    if (dut.sequencer.window == 2'd3 && window_last != 2'd3) begin
      if (dut.sequencer.state == SEARCH || dut.sequencer.state == PICK)
        coarse_trace.push_back($countones(coarse_en));
      if ($countones(coarse_en) != dut.sequencer.load_coarse
          || $countones(fine_en) != dut.sequencer.load_fine[15:10])
        window_misses++;
    end
    window_last = dut.sequencer.window;
    if (dut.sequencer.state != state_last)
      state_cycle[dut.sequencer.state] = ref_cycle;
    state_last = dut.sequencer.state;
  end

  logic [15:0] value;
  int          cycles;
  int          search_cycles;
  int          measure_cycles;
  int          lock_cycles;
  real         sum;
  real         largest;
  int          chosen;
  int          restart_cycle;
  string       trace;

  // Time the warm start from reset release
  int warm_apply_cycle = -1;
  int warm_run_cycle = -1;
  int warm_release_cycle = -1;
  always @(posedge warm_fb)
    if (warm_node.apply && warm_apply_cycle < 0)
      warm_apply_cycle = ref_cycle;
  always @(posedge ref_clk) begin
    if (rst_n && warm_release_cycle < 0)
      warm_release_cycle = ref_cycle;
    if (warm_node.state == 4'(RUN) && warm_run_cycle < 0)
      warm_run_cycle = ref_cycle;
  end

  initial begin
    rst_n = 1'b0;
    #1;
    check($countones(warm_coarse) == 20 && $countones(warm_fine) == 40, "warm node at its presets in reset");
    #94 rst_n = 1'b1;

    // Reset values, with the cold start already under way
    $display("logic: reset values");
    read(CTRL, value);
    check(value == 16'h0003, $sformatf("CTRL reads %h", value));
    read(DIV, value);
    check(value == 16'h0C0C, $sformatf("DIV reads %h", value));
    read(FPC, value);
    check(value == 16'h8078, $sformatf("FINE_PER_COARSE reads %h", value));
    read(STATUS, value);
    check((value[7:4] == 4'd1 || value[7:4] == 4'd2) && value[3:0] == 4'd0,
          $sformatf("STATUS reads %h, start under way", value));
    check(div_p == 3'd4 && dco_en && ref_node && !bad_write && !cal_fail && !locked && !lol,
          "div_p 4, dco_en, ref_node, no flags");

    // Warm start from reset release
    fork
      wait (warm_run_cycle >= 0);
      repeat (100) @(posedge ref_clk);
    join_any
    $display("logic: warm start from reset, first apply %0d and run %0d reference cycles after release",
             warm_apply_cycle - warm_release_cycle, warm_run_cycle - warm_release_cycle);
    check(warm_node.feedback.running && warm_node.feedback.x[17:12] == 6'd40 && !warm_cal_fail,
          "warm node runs its filter from the preset codes");

    // Cold start through the bus with 2^9-cycle measurement windows
    $display("logic: cold start at N = 12, oscillator %0.0f + %0.1f c + %0.3f f MHz", f0, coarse_step, fine_step);
    write(CAL, 16'h0920);
    write(CTRL, ENABLE_NODE | RESTART);
    coarse_trace.delete();
    restart_cycle = ref_cycle;
    wait_state(MEASURE, 4000, search_cycles);
    trace = "  coarse enables at each search window:";
    foreach (coarse_trace[i])
      trace = $sformatf("%s %0d", trace, coarse_trace[i]);
    $display("%s", trace);
    check(coarse_trace.size() == 6 && coarse_trace[0] == 32 && coarse_trace[1] == 16,
          $sformatf("six search windows from 32, %0d seen", coarse_trace.size()));
    wait_state(RUN, 4000, measure_cycles);
    check(window_misses == 0, "every window opens with the enables at the requested codes");
    $display("  cycles after restart: search %0d, pick %0d, measurement %0d, run %0d",
             state_cycle[SEARCH] - restart_cycle, state_cycle[PICK] - restart_cycle,
             state_cycle[MEASURE] - restart_cycle, state_cycle[RUN] - restart_cycle);
    read(CODES, value);
    chosen = value[13:8];
    check(chosen == 25, $sformatf("band %0d chosen, 25 is nearest at fine 32", chosen));
    read(FPC, value);
    $display("  search %0d cycles, measurement %0d cycles, FINE_PER_COARSE %0.2f, gain scale %0.4f",
             search_cycles, measure_cycles, value[7:0] / 4.0, value[15:8] / 128.0);
    check($abs(value[7:0] / 4.0 - coarse_step / fine_step) < 0.25 * coarse_step / fine_step,
          $sformatf("FINE_PER_COARSE %0.2f within a quarter of %0.2f", value[7:0] / 4.0, coarse_step / fine_step));
    check($abs(value[15:8] / 128.0 - 0.0447 * 600.0 / (63 * fine_step)) < 0.15,
          $sformatf("gain scale %0.4f", value[15:8] / 128.0));
    repeat (20) @(negedge ref_clk);
    check($abs(frequency() - 600.0) < 3.0, $sformatf("start code gives %0.2f MHz", frequency()));

    // The filter pulls in and locks
    cycles = 0;
    while (!locked && cycles < 4000) begin
      @(posedge ref_clk);
      cycles++;
    end
    lock_cycles = ref_cycle - state_cycle[RUN];
    $display("  locked %0d cycles after the filter started", lock_cycles);
    check(locked, "locked");
    sum = 0.0;
    largest = 0.0;
    for (int i = 0; i < 256; i++) begin
      @(posedge clk_fb) #3;
      sum += last_error;
      if ($abs(last_error) > largest)
        largest = $abs(last_error);
    end
    $display("  in lock: mean error %0.1f ps, largest %0.1f ps over 256 comparisons", sum / 256 * 1000,
             largest * 1000);
    check($abs(sum / 256) < 2 * LSB && largest < 4 * LSB, "error within 2 LSB mean and 4 LSB peak in lock");
    read(STATUS, value);
    check(value[0] && !value[1] && !value[2] && value[7:4] == RUN, $sformatf("STATUS reads %h in lock", value));
    read(ERROR, value);
    check($signed(value) >= -12 && $signed(value) <= 12, $sformatf("ERROR reads %0d quarters in lock",
                                                                  $signed(value)));
    read(COUNT, value);
    check($abs(value - 512 * (f0 + 26 * coarse_step) / 1200.0) < 2.0,
          $sformatf("COUNT reads %0d from the window at band 26, fine 0", value));
    check(locked && !lol && !cal_fail, "locked without lol or cal_fail");

    // A target above the oscillator's range ends in cal_fail with the filter off
    $display("logic: target outside the range");
    f0 = 700.0;
    write(CTRL, ENABLE_NODE | RESTART);
    wait_state(FAILED, 4000, cycles);
    check(cal_fail && !locked, $sformatf("cal_fail %0d cycles after restart", cycles));
    begin
      logic [17:0] x;
      logic [62:0] fine;
      x = dut.feedback.x;
      fine = fine_en;
      repeat (200) @(posedge clk_fb);
      check(dut.feedback.x == x && fine_en == fine, "x and the fine enables hold with the filter off");
    end
    read(STATUS, value);
    check(value[2] && value[7:4] == FAILED, $sformatf("STATUS reads %h after cal_fail", value));

    // Gains and weights changed at every offset from a clk_fb edge
    $display("logic: KI and weights changed at every offset from a clk_fb edge");
    f0 = 290.0;
    write(CAL, 16'h0A1E);
    write(CAL_FINE, 16'h8000);
    write(FPC, 16'h8078);
    write(KP, 16'h0021);
    write(KI, 16'h0071);
    write(WEIGHT_UNI, 16'h0003);
    forced = 1'b1;
    write(CTRL, ENABLE_NODE | UNIDIRECTIONAL | WARM | RESTART);
    restart_cycle = ref_cycle;
    wait_state(RUN, 200, cycles);
    $display("  warm start: run %0d cycles after the restart write", state_cycle[RUN] - restart_cycle);
    repeat (20) @(posedge ref_clk);
    crossing_test();

    finish_test();
  end

  // Each clk_fb cycle x moves by Ki c + Kp (c' - c), with Ki the old or new setting, c and c' the combined
  // errors of two cycles
  localparam int KP_STEP = 1024;
  localparam int KI_FAST = 32;
  localparam int KI_SLOW = 2;

  int fits_table [12] = '{KI_FAST, -KI_FAST, KI_SLOW, -KI_SLOW,
                          KI_FAST + 2 * KP_STEP, -KI_FAST + 2 * KP_STEP, KI_SLOW + 2 * KP_STEP, -KI_SLOW + 2 * KP_STEP,
                          KI_FAST - 2 * KP_STEP, -KI_FAST - 2 * KP_STEP, KI_SLOW - 2 * KP_STEP, -KI_SLOW - 2 * KP_STEP};

  bit          watching = 1'b0;
  logic [17:0] x_last;
  int          misfits = 0;
  int          largest_step = 0;
  int          sign_changes = 0;
  int          fast_steps = 0;
  int          slow_steps = 0;
  logic        sign_last;

  always @(posedge clk_fb)
    if (watching) begin
      int  step;
      bit  fits;
      step = int'(dut.feedback.x) - int'(x_last);
      fits = 1'b0;
      foreach (fits_table[i])
        fits |= step == fits_table[i];
      if (!fits) begin
        misfits++;
        if (misfits <= 5)
          $display("  x stepped by %0d LSB at %0.3f ns", step, $realtime);
      end
      if ($abs(step) > largest_step)
        largest_step = $abs(step);
      if ($abs(step) == KI_FAST || $abs(step) == KP_STEP * 2 - KI_FAST || $abs(step) == KP_STEP * 2 + KI_FAST)
        fast_steps++;
      if ($abs(step) == KI_SLOW || $abs(step) == KP_STEP * 2 - KI_SLOW || $abs(step) == KP_STEP * 2 + KI_SLOW)
        slow_steps++;
      sign_changes += int'(dut.combined[8] != sign_last);
      sign_last = dut.combined[8];
      x_last = dut.feedback.x;
    end else begin
      x_last = dut.feedback.x;
      sign_last = dut.combined[8];
    end

  // Offset of each bus write from the last rising clk_fb edge
  real fb_rise = 0.0;
  real offsets [$];
  always @(posedge clk_fb)
    fb_rise = $realtime;
  always @(posedge ref_clk)
    if (watching && we)
      offsets.push_back($realtime - fb_rise);

  // Alternate KI between 2^-7 and 2^-11 and the weights between N and W, one write every five cycles, while
  // clk_fb slips 0.05 ns a cycle against the reference
  task automatic crossing_test;
    int writes;
    writes = 0;
    @(posedge clk_fb);
    watching = 1'b1;
    for (int k = 0; k < 50; k++) begin
      write(KI, (k % 2 == 0) ? 16'h00B1 : 16'h0071);
      repeat (3) @(negedge ref_clk);
      write(WEIGHT_UNI, (k % 2 == 0) ? 16'h000C : 16'h0003);
      repeat (3) @(negedge ref_clk);
      writes++;
    end
    repeat (20) @(posedge ref_clk);
    watching = 1'b0;
    check(misfits == 0, $sformatf("x moved only by the gain terms, %0d other steps", misfits));
    check(largest_step <= 2 * KP_STEP + KI_FAST, $sformatf("largest step %0d LSB", largest_step));
    check(sign_changes == writes, $sformatf("%0d weight writes gave %0d sign changes of the combined error",
                                            writes, sign_changes));
    begin
      int  occupancy [64];
      int  empty;
      real period;
      period = divide / 0.6 * stretch;
      foreach (occupancy[i])
        occupancy[i] = 0;
      foreach (offsets[i])
        occupancy[int'($floor(offsets[i] / 0.5))]++;
      empty = 0;
      for (int i = 0; i < $ceil(period / 0.5); i++)
        empty += int'(occupancy[i] == 0);
      $display("  %0d writes, %0d of the %0d half-nanosecond slots of the clk_fb period empty", offsets.size(),
               empty, int'($ceil(period / 0.5)));
      check(empty == 0, "writes at every offset from a clk_fb edge in steps under 1 ns");
    end
    check(fast_steps > 50 && slow_steps > 50, $sformatf("both Ki settings in use (%0d and %0d cycles)",
                                                       fast_steps, slow_steps));
  endtask

endmodule
