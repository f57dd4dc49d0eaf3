// Band tracking testbench
`timescale 1ns/1ps
module tb_track;
  `include "checks.svh"

  localparam real DCO_NS = 1000.0 / 600.0;

  logic            clk_fb = 1'b1;
  logic            rst_n;
  logic [3:0]      divide = 4'd15;
  logic [3:0]      high_cycles;
  logic [3:0]      low_cycles;
  logic [3:0]      bb = '0;
  logic [3:0]      toggle = '0;
  logic [3:0][7:0] tdc = '0;
  logic            apply = 1'b0;
  logic [7:0]      weights = 8'h03;
  logic [11:0]     kp_mantissa = 12'd128;
  logic [4:0]      kp_shift = 5'd2;
  logic [11:0]     ki_mantissa = 12'd128;
  logic [4:0]      ki_shift = 5'd3;
  logic [3:0]      lock_threshold = 4'd3;
  logic [3:0]      lock_window = 4'd6;
  logic [7:0]      fine_per_coarse = 8'd120;
  logic            run = 1'b1;
  logic            track = 1'b1;
  logic            load = 1'b0;
  logic [5:0]      load_coarse = 6'd32;
  logic [15:0]     load_fine = 16'h2000;
  logic            clear = 1'b0;
  logic [62:0]     coarse_en, coarse_enb, fine_en, fine_enb;
  logic [5:0]      coarse_code;
  logic [5:0]      fine_code;
  logic [8:0]      combined;
  logic            locked;
  logic            lol;
  logic [3:0]      stopped;

  zebrel_phase_table phases (.divide(divide), .high(high_cycles), .low(low_cycles));

  zebrel_fb dut (
    .clk_fb(clk_fb), .rst_n(rst_n), .divide(divide), .bb(bb), .toggle(toggle), .tdc(tdc), .apply(apply),
    .weights(weights), .kp_mantissa(kp_mantissa), .kp_shift(kp_shift), .ki_mantissa(ki_mantissa),
    .ki_shift(ki_shift), .lock_threshold(lock_threshold), .lock_window(lock_window),
    .fine_per_coarse(fine_per_coarse), .run(run), .track(track), .load(load), .load_coarse(load_coarse),
    .load_fine(load_fine), .clear(clear), .coarse_en(coarse_en), .coarse_enb(coarse_enb), .fine_en(fine_en),
    .fine_enb(fine_enb), .coarse_code(coarse_code), .fine_code(fine_code), .combined(combined),
    .locked(locked), .lol(lol), .stopped(stopped)
  );

  // Run clk_fb with the divider's duty at 600 MHz, N = 15
  initial begin
    #10;
    forever begin
      clk_fb = 1'b0;
      #(low_cycles * DCO_NS);
      clk_fb = 1'b1;
      #(high_cycles * DCO_NS);
    end
  end

  // Closed loop: a DCO whose coarse step is STEP_TRUE fine codes, and a detector phase that gathers the frequency
  // error at PS_PER_CODE a cycle and counts it in LSB_PS steps
  localparam real STEP_TRUE   = 31.0;
  localparam real PS_PER_CODE = 17.0;
  localparam real LSB_PS      = 40.0;

  logic closed = 1'b0;
  real  target = 0.0;
  real  phase_ps = 0.0;
  int   error_now = -1;
  real  step_above = STEP_TRUE;
  real  step_below = STEP_TRUE;

  // Place a coarse code in fine codes, with the pairs on either side of band 36 taking their own steps
  function automatic real coarse_codes(input int code);
    if (code > 36)
      return 36.0 * STEP_TRUE + step_above + real'(code - 37) * STEP_TRUE;
    else if (code < 36)
      return 36.0 * STEP_TRUE - step_below - real'(35 - code) * STEP_TRUE;
    return 36.0 * STEP_TRUE;
  endfunction

  function automatic int loop_error(input real phase);
    int count;
    real size;
    size = (phase < 0.0) ? -phase : phase;
    count = int'($floor(size / LSB_PS));
    if (count > 7)
      count = 7;
    return (phase > 0.0) ? 2 * count + 1 : -(2 * count + 1);
  endfunction

  always @(posedge clk_fb)
    if (closed) begin
      phase_ps = phase_ps + PS_PER_CODE * (target - (coarse_codes(int'(coarse_code)) + real'(dut.x) / 4096.0));
      error_now = loop_error(phase_ps);
    end

  // Detector: the same error on every channel, 3 ns after each comparison, toggles flipping unless halted
  logic [3:0] halted = '0;

  always @(posedge clk_fb) begin
    #3;
    for (int c = 0; c < 4; c++) begin
      int size;
      size = (error_now < 0) ? -error_now : error_now;
      bb[c] = error_now > 0;
      tdc[c] = 8'((16'd1 << ((size - 1) / 2)) - 16'd1);
      if (!halted[c])
        toggle[c] = ~toggle[c];
    end
  end

  // Copy the configuration with a one-cycle apply pulse, as the control side does
  task automatic configure(input logic with_load, input logic [5:0] coarse, input logic [15:0] fine);
    @(negedge clk_fb);
    load = with_load;
    load_coarse = coarse;
    load_fine = fine;
    apply = 1'b1;
    @(negedge clk_fb);
    apply = 1'b0;
    load = 1'b0;
    #0.2;
  endtask

  // Trace every edge: where the coarse enables move, and what the fine code is on either side
  int   edges = 0;
  int   coarse_moves = 0;
  int   coarse_moves_at_rise = 0;
  int   moves_without_fine = 0;
  int   pair_misses = 0;
  int   fine_before;
  int   fine_after;
  logic [62:0] coarse_last;
  int   fine_last;

  always @(clk_fb) begin
    coarse_last = coarse_en;
    fine_last = $countones(fine_en);
    #0.1;
    edges++;
    if ((fine_en ^ fine_enb) != '1 || (coarse_en ^ coarse_enb) != '1)
      pair_misses++;
    if (coarse_en != coarse_last) begin
      coarse_moves++;
      if (clk_fb)
        coarse_moves_at_rise++;
      fine_before = fine_last;
      fine_after = $countones(fine_en);
      if (fine_after - fine_before < 20 && fine_before - fine_after < 20)
        moves_without_fine++;
    end
  end

  // Count rising edges from the first x at or below 4 to the coarse step
  task automatic edges_to_step(input int limit, output int count, output int start_coarse);
    start_coarse = int'(coarse_code);
    count = 0;
    while (!(fine_code <= 6'd4 || fine_code >= 6'd59))
      @(posedge clk_fb) #0.2;
    while (int'(coarse_code) == start_coarse && count < limit) begin
      @(posedge clk_fb) #0.2;
      count++;
    end
  endtask

  // Move the target by rate codes a cycle until 300 cycles past the next coarse move, and give the largest phase
  // after it
  task automatic drift_through_change(input real rate, input int limit, output real worst_ps);
    int since;
    int cycles;
    int start_moves;
    worst_ps = 0.0;
    since = -1;
    cycles = 0;
    start_moves = coarse_moves;
    while (cycles < limit && (since < 0 || since < 300)) begin
      @(posedge clk_fb) #0.2;
      target = target + rate;
      cycles++;
      if (since < 0 && coarse_moves != start_moves)
        since = 0;
      else if (since >= 0) begin
        since++;
        if (phase_ps > worst_ps)
          worst_ps = phase_ps;
        if (-phase_ps > worst_ps)
          worst_ps = -phase_ps;
      end
    end
  endtask

  int count;
  int start_coarse;
  int moves;

  initial begin
    rst_n = 1'b1;
    #0.5 rst_n = 1'b0;
    #20 rst_n = 1'b1;

    // Drift down from fine 8.0 with Ki = 1/8 and e = -1 on every channel
    $display("track: x drifts below 4 and the band steps down");
    configure(1'b1, 6'd32, 16'(8 << 10));
    edges_to_step(200, count, start_coarse);
    check(count == 17,
          $sformatf("coarse steps %0d rising edges after x first reads 4 or less, one after the decision", count));
    check(int'(coarse_code) == start_coarse - 1, $sformatf("coarse code %0d -> %0d", start_coarse, coarse_code));
    check(fine_code >= 6'd30, $sformatf("fine code moves up by 30.0 to %0d", fine_code));
    repeat (2) @(posedge clk_fb);
    #0.2;
    check(coarse_moves == 1 && coarse_moves_at_rise == 0, $sformatf("coarse enables moved %0d times, %0d at rising edges",
                                                                    coarse_moves, coarse_moves_at_rise));
    check(moves_without_fine == 0, $sformatf("fine code moved by %0d on the coarse edge", fine_after - fine_before));
    check(fine_before <= 5 && fine_after >= 30, $sformatf("fine code %0d before and %0d after the coarse edge",
                                                          fine_before, fine_after));

    // Drift up from 55.0 with e = +1
    $display("track: x drifts above 59 and the band steps up");
    error_now = 1;
    configure(1'b1, 6'd40, 16'(55 << 10));
    moves = coarse_moves;
    edges_to_step(200, count, start_coarse);
    check(count == 17,
          $sformatf("coarse steps %0d rising edges after x first reads 59 or more, one after the decision", count));
    check(int'(coarse_code) == start_coarse + 1, $sformatf("coarse code %0d -> %0d", start_coarse, coarse_code));
    repeat (2) @(posedge clk_fb);
    #0.2;
    check(coarse_moves == moves + 1 && coarse_moves_at_rise == 0 && moves_without_fine == 0,
          $sformatf("one coarse move with the fine code on the same falling edge, %0d before and %0d after",
                    fine_before, fine_after));
    check(fine_before >= 58 && fine_after <= 33, "fine code moves down by 30.0 on that edge");

    // A stopped channel with a weight blocks tracking
    $display("track: blocked by a stopped channel");
    error_now = -1;
    halted = 4'b0001;
    configure(1'b1, 6'd32, 16'(3 << 10));
    moves = coarse_moves;
    repeat (100) @(posedge clk_fb);
    check(coarse_moves == moves && fine_code == 6'd3, "stopped N holds x at 3.0 and the band still");
    halted = 4'b0000;
    repeat (40) @(posedge clk_fb);
    check(coarse_moves == moves + 1, "tracking resumes once N toggles again");

    // A stopped channel without a weight does not block
    halted = 4'b0100;
    configure(1'b1, 6'd32, 16'(3 << 10));
    moves = coarse_moves;
    repeat (40) @(posedge clk_fb);
    check(coarse_moves == moves + 1, "stopped S without weight leaves tracking on");
    halted = 4'b0000;

    // No step before the coarse step is known, nor below coarse 0
    $display("track: untrusted register 11 and the end of the coarse range");
    track = 1'b0;
    configure(1'b1, 6'd32, 16'(3 << 10));
    moves = coarse_moves;
    repeat (60) @(posedge clk_fb);
    check(coarse_moves == moves, "no step before the coarse step is measured");
    track = 1'b1;
    configure(1'b1, 6'd0, 16'(3 << 10));
    moves = coarse_moves;
    repeat (60) @(posedge clk_fb);
    check(coarse_moves == moves && coarse_code == 6'd0, "no step below coarse 0");

    // Closed loop from cold with register 11 at 27.50 against a true step of 31.00
    $display("track: closed-loop coarse step with FINE_PER_COARSE 3.5 codes low");
    ki_shift = 5'd7;
    track = 1'b0;
    fine_per_coarse = 8'd110;
    target = 36.0 * STEP_TRUE + 40.3;
    phase_ps = 0.0;
    closed = 1'b1;
    configure(1'b1, 6'd36, 16'(40 << 10));
    moves = coarse_moves;
    count = 0;
    while (!(locked && !dut.measuring) && count < 4000) begin
      @(posedge clk_fb) #0.2;
      count++;
    end
    check(locked && !lol, $sformatf("locked %0d cycles after the start", count));
    check(coarse_moves == moves + 2 && coarse_code == 6'd36,
          $sformatf("coarse code stepped out and back (%0d moves), now %0d", coarse_moves - moves, coarse_code));
    $display("  locked after %0d cycles, FINE_PER_COARSE in use %0.2f", count, dut.per_coarse / 4.0);
    check(dut.per_coarse >= 8'd123 && dut.per_coarse <= 8'd125,
          $sformatf("FINE_PER_COARSE in use %0.2f against 31.00", dut.per_coarse / 4.0));

    // The value holds while the band does not move, and through an apply without a load
    $display("track: no change while the band holds");
    moves = coarse_moves;
    begin
      logic [7:0] refined;
      refined = dut.per_coarse;
      repeat (1000) @(posedge clk_fb);
      configure(1'b0, 6'd0, 16'd0);
      repeat (200) @(posedge clk_fb);
      #0.2;
      check(coarse_moves == moves && dut.per_coarse == refined && locked && !dut.measuring,
            $sformatf("band still, FINE_PER_COARSE %0.2f, locked", dut.per_coarse / 4.0));
    end

    // Drift the target up through a band change, which the refined value corrects to within one count of the TDC
    $display("track: band change with the refined value");
    begin
      real worst_ps;
      drift_through_change(1.0 / 256.0, 8000, worst_ps);
      check(coarse_moves == moves + 1 && coarse_code == 6'd37, $sformatf("one step up to %0d", coarse_code));
      check(fine_before - fine_after >= 30 && fine_before - fine_after <= 32,
            $sformatf("fine code %0d -> %0d on the coarse edge", fine_before, fine_after));
      $display("  fine %0d -> %0d, largest phase %0.1f ps after the change", fine_before, fine_after, worst_ps);
      check(worst_ps < LSB_PS && !lol, $sformatf("largest phase %0.1f ps in 300 cycles after the change", worst_ps));
    end

    // A trusted register 11 tracks at once and is never replaced
    $display("track: trusted register 11");
    track = 1'b1;
    target = 36.0 * STEP_TRUE + 40.3;
    phase_ps = 0.0;
    configure(1'b1, 6'd36, 16'(40 << 10));
    moves = coarse_moves;
    repeat (2000) @(posedge clk_fb);
    #0.2;
    check(coarse_moves == moves && dut.per_coarse == 8'd110 && locked && !dut.measuring,
          $sformatf("no coarse step, FINE_PER_COARSE %0.2f, locked", dut.per_coarse / 4.0));

    // Lock where both probes fit, with pairs of 27 codes above band 36 and 28 below
    $display("track: both directions measured, pairs of 27.00 above and 28.00 below");
    track = 1'b0;
    step_above = 27.0;
    step_below = 28.0;
    target = 36.0 * STEP_TRUE + 32.3;
    phase_ps = 0.0;
    configure(1'b1, 6'd36, 16'(32 << 10));
    moves = coarse_moves;
    count = 0;
    repeat (4) @(posedge clk_fb);
    while (!(locked && !dut.measuring) && count < 8000) begin
      @(posedge clk_fb) #0.2;
      count++;
    end
    check(locked && !lol && coarse_code == 6'd36 && coarse_moves == moves + 4,
          $sformatf("locked after %0d cycles at coarse %0d, %0d coarse moves", count, coarse_code, coarse_moves - moves));
    $display("  steps above %0.2f and below %0.2f", dut.band.step_above / 4.0, dut.band.step_below / 4.0);
    check(dut.band.step_above >= 8'd107 && dut.band.step_above <= 8'd109,
          $sformatf("step above %0.2f against 27.00", dut.band.step_above / 4.0));
    check(dut.band.step_below >= 8'd111 && dut.band.step_below <= 8'd113,
          $sformatf("step below %0.2f against 28.00", dut.band.step_below / 4.0));

    // Drift down through a band change, which takes the step below
    $display("track: band change down with the step below");
    begin
      real worst_ps;
      logic [7:0] below;
      below = dut.band.step_below;
      moves = coarse_moves;
      drift_through_change(-1.0 / 256.0, 12000, worst_ps);
      check(coarse_moves == moves + 1 && coarse_code == 6'd35, $sformatf("one step down to %0d", coarse_code));
      check(fine_after - fine_before >= 27 && fine_after - fine_before <= 29,
            $sformatf("fine code %0d -> %0d on the coarse edge", fine_before, fine_after));
      $display("  fine %0d -> %0d, largest phase %0.1f ps after the change", fine_before, fine_after, worst_ps);
      check(worst_ps < LSB_PS && !lol, $sformatf("largest phase %0.1f ps in 300 cycles after the change", worst_ps));
      check(dut.band.step_above == below,
            $sformatf("the pair just crossed (%0.2f) is the step back up, %0.2f", below / 4.0,
                      dut.band.step_above / 4.0));
    end

    // Drift back up through the same pair
    $display("track: band change back up with the pair just crossed");
    begin
      real worst_ps;
      moves = coarse_moves;
      drift_through_change(1.0 / 256.0, 16000, worst_ps);
      check(coarse_moves == moves + 1 && coarse_code == 6'd36, $sformatf("one step up to %0d", coarse_code));
      $display("  fine %0d -> %0d, largest phase %0.1f ps after the change", fine_before, fine_after, worst_ps);
      check(worst_ps < LSB_PS && !lol, $sformatf("largest phase %0.1f ps in 300 cycles after the change", worst_ps));
    end

    // A restart forgets both measured steps and takes register 11 again
    $display("track: a restart forgets the measured steps");
    track = 1'b1;
    fine_per_coarse = 8'd120;
    configure(1'b1, 6'd36, 16'(32 << 10));
    repeat (2) @(posedge clk_fb);
    #0.2;
    check(dut.band.step_above == 8'd120 && dut.band.step_below == 8'd120 && dut.per_coarse == 8'd120,
          $sformatf("steps %0.2f above and %0.2f below after the restart", dut.band.step_above / 4.0,
                    dut.band.step_below / 4.0));
    closed = 1'b0;

    check(pair_misses == 0, $sformatf("an enable pair agreed at %0d of %0d edges", pair_misses, edges));

    finish_test();
  end

endmodule
