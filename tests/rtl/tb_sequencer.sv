// Sequencer testbench
`timescale 1ns/1ps
module tb_sequencer;
  `include "checks.svh"

  localparam logic [3:0] OFF = 4'd0, LOAD = 4'd1, SEARCH = 4'd2, PICK = 4'd3, MEASURE = 4'd4;
  localparam logic [3:0] RUN = 4'd5, RUN_BI = 4'd6, FAILED = 4'd7;
  localparam real NOMINAL = 2931.0 / 65536.0;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        enable = 1'b0;
  logic [1:0]  mode = 2'd0;
  logic        warm_start = 1'b0;
  logic        restart = 1'b0;
  logic [5:0]  cal_coarse = 6'd20;
  logic [3:0]  cal_window = 4'd10;
  logic [15:0] cal_fine = 16'h6400;
  logic        mesh_locked = 1'b0;
  logic [15:0] count = '0;
  logic        busy = 1'b0;
  logic        load_done = 1'b0;
  logic        load_request, clear_request, hold, run, track, bidirectional, measured, cal_fail;
  logic [5:0]  load_coarse;
  logic [15:0] load_fine;
  logic [7:0]  measured_fine_per_coarse, measured_gain_scale;
  logic [15:0] window_count;
  logic [3:0]  state;

  zebrel_sequencer dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .enable(enable), .mode(mode), .warm_start(warm_start),
    .restart(restart), .cal_coarse(cal_coarse), .cal_window(cal_window), .cal_fine(cal_fine),
    .mesh_locked(mesh_locked), .count(count), .busy(busy), .load_done(load_done),
    .load_request(load_request), .load_coarse(load_coarse), .load_fine(load_fine),
    .clear_request(clear_request), .hold(hold), .run(run), .track(track), .bidirectional(bidirectional),
    .measured(measured), .measured_fine_per_coarse(measured_fine_per_coarse),
    .measured_gain_scale(measured_gain_scale), .window_count(window_count), .state(state),
    .cal_fail(cal_fail)
  );

  always #10 ref_clk = ~ref_clk;

  // Divider on its own
  int          seed = 7;
  logic        divide_start = 1'b0;
  logic [15:0] multiplicand, multiplier, divisor;
  logic        divide_done;
  logic [31:0] quotient;

  zebrel_quotient divider (
    .clk(ref_clk), .rst_n(rst_n), .start(divide_start), .multiplicand(multiplicand),
    .multiplier(multiplier), .divisor(divisor), .done(divide_done), .quotient(quotient)
  );

  task automatic divide_case(input logic [15:0] a, input logic [15:0] b, input logic [15:0] d, inout int misses);
    longint expected;
    @(negedge ref_clk);
    {multiplicand, multiplier, divisor, divide_start} = {a, b, d, 1'b1};
    @(negedge ref_clk);
    divide_start = 1'b0;
    @(posedge divide_done) #1;
    expected = (longint'(a) * longint'(b) + longint'(d / 2)) / longint'(d);
    if (longint'(quotient) != expected) begin
      misses++;
      $display("  %0d x %0d / %0d gives %0d, not %0d", a, b, d, quotient, expected);
    end
  endtask

  // Oscillator: frequency = f0 + coarse x coarse_step + fine x fine_step, in MHz
  real f0 = 300.0;
  real coarse_step = 12.0;
  real fine_step = 0.426;
  int  divide = 12;
  int  coarse = 32;
  real fine = 32.0;
  real phase = 0.0;

  function automatic real frequency(input int c, input real f);
    return f0 + c * coarse_step + f * fine_step;
  endfunction

  // clk_half counts per reference cycle
  function automatic real rate(input int c, input real f);
    return frequency(c, f) / divide / 2.0 / 50.0;
  endfunction

  // Band counter: the fraction of clk_half edges accumulates every reference cycle
  always @(posedge ref_clk) begin
    longint whole;
    phase = phase + rate(coarse, fine);
    whole = longint'($floor(phase));
    count <= 16'(whole);
  end

  // Apply handshake: busy for a few cycles, then load_done and the new codes, unless acknowledgements are
  // withheld
  bit answer = 1'b1;
  int acknowledge_delay = 6;
  int loads_requested = 0;
  int clears_requested = 0;
  int run_loads = 0;
  bit outstanding = 1'b0;
  int windows_during_load = 0;

  always @(posedge ref_clk) begin
    if (load_request) begin
      loads_requested++;
      if (run)
        run_loads++;
      outstanding = 1'b1;
      fork
        begin
          logic [5:0]  c;
          logic [15:0] f;
          c = load_coarse;
          f = load_fine;
          busy <= 1'b1;
          repeat (acknowledge_delay) @(posedge ref_clk);
          if (answer) begin
            coarse = c;
            fine = f / 1024.0;
            busy <= 1'b0;
            load_done <= 1'b1;
            outstanding = 1'b0;
            @(posedge ref_clk);
            load_done <= 1'b0;
          end
        end
      join_none
    end
    if (clear_request)
      clears_requested++;
    if (dut.window == 2'd3 && outstanding)
      windows_during_load++;
  end

  // Enable, or restart when already enabled
  task automatic start(input bit warm);
    @(negedge ref_clk);
    warm_start = warm;
    if (!enable)
      enable = 1'b1;
    else begin
      restart = 1'b1;
      @(negedge ref_clk);
      restart = 1'b0;
    end
  endtask

  // Wait for a state, up to a number of reference cycles
  task automatic wait_state(input logic [3:0] wanted, input int limit, output int cycles);
    cycles = 0;
    while (state != wanted && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  // Nearest band at fine 32 to the target, with one count of quantisation allowed
  function automatic bit band_ok(input int chosen);
    real target;
    real error;
    target = 600.0 * divide / 12.0;
    error = $abs(frequency(chosen, 32.0) - target);
    return error <= coarse_step / 2.0 + 2.0 * 50.0 * divide / 256.0;
  endfunction

  int cycles;
  int misses;
  int search_cycles;
  int measure_cycles;
  int expected;
  real target;

  initial begin
    rst_n = 1'b0;
    #35 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    check(state == OFF && !run && !cal_fail, "off while disabled");

    // Rounded quotients of products, with extremes and random cases
    $display("sequencer: divider");
    misses = 0;
    divide_case(16'd252, 16'd10, 16'd23, misses);
    divide_case(16'hFFFF, 16'hFFFF, 16'd1, misses);
    divide_case(16'hFFFF, 16'hFFFF, 16'hFFFF, misses);
    divide_case(16'd0, 16'd1234, 16'd7, misses);
    divide_case(16'd64512, 16'd3, 16'd65535, misses);
    for (int i = 0; i < 300; i++)
      divide_case(16'($urandom(seed)), 16'($urandom(seed)), 16'($urandom(seed) % 65535 + 1), misses);
    for (int i = 0; i < 300; i++)
      divide_case(16'($urandom(seed) % 3000), 16'($urandom(seed) % 5000), 16'($urandom(seed) % 40 + 1), misses);
    check(misses == 0, "605 rounded quotients exact");

    // Cold start at N = 12 from the model's band
    $display("sequencer: cold start at N = 12, f0 300 MHz");
    start(1'b0);
    wait_state(SEARCH, 50, cycles);
    check(clears_requested == 1 && loads_requested == 1, "start sends clear and the first load");
    check(cycles < 50, $sformatf("search starts %0d cycles after the start", cycles));
    wait_state(MEASURE, 3000, search_cycles);
    check(band_ok(dut.chosen), $sformatf("band %0d chosen, %0.2f MHz at fine 32", dut.chosen,
                                         frequency(dut.chosen, 32.0)));
    wait_state(RUN, 5000, measure_cycles);
    repeat (acknowledge_delay + 2) @(posedge ref_clk);
    $display("  search and pick %0d cycles, measurement %0d cycles", search_cycles, measure_cycles);
    check(run && !cal_fail && run_loads == 1, "run from the apply that loads the start code");
    check(!track, "band tracking left to the closed-loop step measurement after a cold start");

    // The measurement arithmetic against the counts it saw
    begin
      int low, high, neighbour, step, span;
      real fpc, scale, start_fine;
      $display("  band %0d, FINE_PER_COARSE %0.2f, gain scale %0.4f, start code %0d + %0.3f", dut.chosen,
               measured_fine_per_coarse / 4.0, measured_gain_scale / 128.0, coarse, fine);
      low = dut.count_fine_low;
      high = dut.count_fine_high;
      neighbour = dut.count_neighbour;
      step = neighbour - low;
      span = high - low;
      fpc = 252.0 * step / span;
      scale = $floor((2931.0 * 512 + span / 2) / span) / 512.0;
      start_fine = $floor((64512.0 * (512 - low) + span / 2) / span);
      check($abs(measured_fine_per_coarse - fpc) <= 0.5,
            $sformatf("FINE_PER_COARSE %0d for %0.2f (counts %0d %0d %0d)", measured_fine_per_coarse, fpc,
                      low, high, neighbour));
      check($abs(measured_gain_scale - scale) <= 0.5,
            $sformatf("gain scale %0d for %0.2f", measured_gain_scale, scale));
      check($abs(real'(dut.fine_start) - start_fine) <= 1.0 || (start_fine < 4096 && dut.fine_start == 4096)
            || (start_fine > 60416 && dut.fine_start == 60416),
            $sformatf("fine start %0d for %0.1f", dut.fine_start, start_fine));

      // Check the counts themselves against the model within one count
      check($abs(low - 1024 * rate(dut.chosen, 0.0)) <= 1.0
            && $abs(high - 1024 * rate(dut.chosen, 63.0)) <= 1.0
            && $abs(neighbour - 1024 * rate(dut.chosen + 1, 0.0)) <= 1.0,
            "measurement counts within one count of the model");
      check($abs(measured_fine_per_coarse / 4.0 - 63.0 * coarse_step / (63.0 * fine_step)) < 4.0,
            $sformatf("FINE_PER_COARSE %0.2f near %0.2f", measured_fine_per_coarse / 4.0,
                      coarse_step / fine_step));
      target = 600.0;
      check($abs(frequency(coarse, fine) - target) < 3.0 * fine_step * 2,
            $sformatf("start code %0d, %0.2f gives %0.2f MHz", coarse, fine, frequency(coarse, fine)));
    end
    check(windows_during_load == 0, "no window counts while a load is in flight");

    // Slide the target over one coarse step at N = 9, 12 and 15, with coarse steps of 2.6 to 4.4 counts
    $display("sequencer: target slid over one coarse step at N = 9, 12 and 15");
    misses = 0;
    cal_window = 4'd8;
    for (int n = 9; n <= 15; n += 3)
      for (int k = 0; k < 8; k++) begin
        divide = n;
        coarse_step = (n == 9) ? 15.5 : (n == 12) ? 12.0 : 15.0;
        fine_step = coarse_step / 28.0;
        f0 = 600.0 * n / 12.0 - 30 * coarse_step - k * coarse_step / 8.0;
        start(1'b0);
        wait_state(MEASURE, 3000, cycles);
        if (!band_ok(dut.chosen)) begin
          misses++;
          $display("  N = %0d, offset %0d/8: band %0d at %0.2f MHz", n, k, dut.chosen,
                   frequency(dut.chosen, 32.0));
        end
        wait_state(RUN, 4000, cycles);
        if (state != RUN || cal_fail)
          misses++;
      end
    check(misses == 0, "nearest band chosen at every offset and N, and the loop runs");

    // Targets beyond both ends of the range
    $display("sequencer: unreachable targets");
    divide = 12;
    coarse_step = 12.0;
    fine_step = 0.426;
    f0 = 620.0;
    start(1'b0);
    wait_state(FAILED, 3000, cycles);
    check(state == FAILED && cal_fail && !run && dut.result == 6'd0, "too fast at code 0 fails");
    f0 = 600.0 - 63 * 12.0 - 32 * 0.426 - 13.0;
    start(1'b0);
    wait_state(FAILED, 3000, cycles);
    check(state == FAILED && cal_fail && !run && dut.result == 6'd63, "too slow at code 63 fails");
    repeat (300) @(posedge ref_clk);
    check(state == FAILED && !run, "the filter stays off after cal_fail");

    // A target just inside each end does not fail
    f0 = 600.0 - 32 * 0.426 - 2.0;
    start(1'b0);
    wait_state(RUN, 5000, cycles);
    check(state == RUN && !cal_fail && dut.chosen == 6'd0, $sformatf("band 0 reachable, chosen %0d", dut.chosen));
    f0 = 600.0 - 63 * 12.0 - 32 * 0.426 + 4.0;
    start(1'b0);
    wait_state(RUN, 5000, cycles);
    check(state == RUN && !cal_fail && dut.chosen == 6'd63, $sformatf("band 63 reachable, chosen %0d", dut.chosen));
    check(dut.neighbour == 6'd62, "band 63 measures its step against band 62");

    // Warm start
    $display("sequencer: warm start");
    f0 = 300.0;
    loads_requested = 0;
    run_loads = 0;
    start(1'b1);
    wait_state(RUN, 50, cycles);
    check(state == RUN && loads_requested == 1 && coarse == 20 && fine == 25.0 && run_loads == 1,
          $sformatf("one load of coarse %0d, fine %0.2f, filter on from it, run %0d cycles after", coarse,
                    fine, cycles));
    check(track, "a warm start tracks the band with register 11 at once");

    // Bidirectional set after 256 cycles of mesh_locked
    $display("sequencer: bidirectional switching");
    mode = 2'd2;
    @(negedge ref_clk);
    mesh_locked = 1'b1;
    repeat (200) @(negedge ref_clk);
    mesh_locked = 1'b0;
    @(negedge ref_clk);
    mesh_locked = 1'b1;
    cycles = 0;
    while (!bidirectional && cycles < 400) begin
      @(negedge ref_clk);
      cycles++;
    end
    check(cycles >= 256 && cycles <= 260 && state == RUN_BI,
          $sformatf("bidirectional set %0d cycles after mesh_locked rose again", cycles));
    @(negedge ref_clk);
    mesh_locked = 1'b0;
    repeat (3) @(negedge ref_clk);
    check(!bidirectional && state == RUN, "unidirectional set back within 3 cycles of mesh_locked falling");
    mode = 2'd1;
    mesh_locked = 1'b1;
    repeat (400) @(negedge ref_clk);
    check(!bidirectional, "unidirectional mode ignores mesh_locked");
    mesh_locked = 1'b0;

    // Restart and enable low hold the apply from their own cycle
    $display("sequencer: enable and restart");
    @(negedge ref_clk);
    restart = 1'b1;
    #1 check(hold, "restart holds the apply in its own cycle");
    @(negedge ref_clk);
    restart = 1'b0;
    wait_state(RUN, 50, cycles);
    @(negedge ref_clk);
    enable = 1'b0;
    #1 check(hold, "enable low holds the apply in its own cycle");
    @(negedge ref_clk);
    check(state == OFF && !run, "enable low turns the sequencer off");
    clears_requested = 0;
    @(negedge ref_clk);
    enable = 1'b1;
    repeat (3) @(negedge ref_clk);
    check(state == LOAD && clears_requested == 1, "enable high starts again with a clear");
    wait_state(RUN, 50, cycles);

    // No acknowledgement within 64 cycles
    $display("sequencer: acknowledgement timeout");
    answer = 1'b0;
    start(1'b0);
    cycles = 0;
    while (!cal_fail && cycles < 200) begin
      @(posedge ref_clk);
      cycles++;
    end
    check(cal_fail && state == FAILED && !run, $sformatf("cal_fail %0d cycles after the start", cycles));
    check(cycles >= 64 && cycles <= 70, "timeout after 64 cycles of waiting");
    answer = 1'b1;

    finish_test();
  end

endmodule
