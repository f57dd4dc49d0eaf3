// Clock node logic
module zebrel_logic #(
  parameter logic        ENABLE          = 1'b1,
  parameter logic        REF_NODE        = 1'b1,
  parameter logic [1:0]  MODE            = 2'd0,
  parameter logic        WARM_START      = 1'b0,
  parameter logic [3:0]  DIVIDE          = 4'd12,
  parameter logic [7:0]  WEIGHT_UNI      = 8'h03,
  parameter logic [7:0]  WEIGHT_BI       = 8'h03,
  parameter logic [7:0]  KP              = 8'h21,
  parameter logic [7:0]  KI              = 8'h71,
  parameter logic [7:0]  KP_BI           = 8'h43,
  parameter logic [7:0]  KI_BI           = 8'hB1,
  parameter logic [7:0]  LOCK            = 8'h63,
  parameter logic [3:0]  CAL_WINDOW      = 4'd10,
  parameter logic [5:0]  PRESET_COARSE   = 6'd32,
  parameter logic [15:0] PRESET_FINE     = 16'h8000,
  parameter logic [7:0]  FINE_PER_COARSE = 8'd120,
  parameter logic [7:0]  GAIN_SCALE      = 8'd128
) (
  input  logic        ref_clk,
  input  logic        clk_fb,
  input  logic        clk_half,
  input  logic        rst_n,
  input  logic [3:0]  bb,
  input  logic [3:0]  toggle,
  input  logic [7:0]  tdc_n,
  input  logic [7:0]  tdc_w,
  input  logic [7:0]  tdc_s,
  input  logic [7:0]  tdc_e,
  input  logic        mesh_locked,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic [62:0] coarse_en,
  output logic [62:0] coarse_enb,
  output logic [62:0] fine_en,
  output logic [62:0] fine_enb,
  output logic [2:0]  div_p,
  output logic        dco_en,
  output logic        ref_node,
  output logic        locked,
  output logic        lol,
  output logic        cal_fail,
  output logic        bad_write,
  output logic        link_en
);

  localparam int         CONFIG_BITS      = 60;
  localparam int         STATUS_BITS      = 25;
  localparam logic [1:0] MODE_REFERENCE   = 2'd0;
  localparam logic [3:0] STATE_OFF        = 4'd0;
  localparam logic [3:0] STATE_RUN        = 4'd5;
  localparam logic [3:0] STATE_RUN_BI     = 4'd6;
  localparam logic [7:0] WEIGHT_REFERENCE = 8'h03;

  logic        ref_rst_n;
  logic        fb_rst_n;
  logic        half_rst_n;

  logic [1:0]  mode;
  logic        warm_start;
  logic        restart;
  logic [3:0]  divide;
  logic [7:0]  weight_uni;
  logic [7:0]  weight_bi;
  logic [7:0]  kp;
  logic [7:0]  ki;
  logic [7:0]  kp_bi;
  logic [7:0]  ki_bi;
  logic [7:0]  lock;
  logic [5:0]  cal_coarse;
  logic [3:0]  cal_window;
  logic [15:0] cal_fine;
  logic [7:0]  fine_per_coarse;
  logic [7:0]  gain_scale;

  logic [15:0] count;
  logic        stalled;
  logic        load_request;
  logic [5:0]  request_coarse;
  logic [15:0] request_fine;
  logic        clear_request;
  logic        hold;
  logic        run;
  logic        track;
  logic        bidirectional;
  logic        measured;
  logic [7:0]  measured_fine_per_coarse;
  logic [7:0]  measured_gain_scale;
  logic [15:0] window_count;
  logic [3:0]  state;
  logic        busy;
  logic        load_done;

  logic [7:0]  weights;
  logic [7:0]  kp_used;
  logic [7:0]  ki_used;
  logic [CONFIG_BITS-1:0] wanted;
  logic [CONFIG_BITS-1:0] staged;
  logic        staged_load;
  logic [5:0]  staged_coarse;
  logic [15:0] staged_fine;
  logic        staged_clear;
  logic        apply;

  logic [7:0]  fb_weights;
  logic [11:0] fb_kp_mantissa;
  logic [4:0]  fb_kp_shift;
  logic [11:0] fb_ki_mantissa;
  logic [4:0]  fb_ki_shift;
  logic [3:0]  fb_lock_threshold;
  logic [3:0]  fb_lock_window;
  logic [7:0]  fb_fine_per_coarse;
  logic        fb_run;
  logic        fb_track;

  logic [5:0]  coarse_code;
  logic [5:0]  fine_code;
  logic [8:0]  combined;
  logic [3:0]  stopped;
  logic        fb_locked;
  logic        fb_lol;
  logic        link_allow;
  logic        fb_first_locked;
  logic [STATUS_BITS-1:0] ref_status;

  // Synchronise reset release in each domain
  zebrel_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  zebrel_reset_sync fb_reset (.clk(clk_fb), .rst_n(rst_n), .rst_sync_n(fb_rst_n));
  zebrel_reset_sync half_reset (.clk(clk_half), .rst_n(rst_n), .rst_sync_n(half_rst_n));

  // Registers
  zebrel_regs #(
    .ENABLE(ENABLE), .REF_NODE(REF_NODE), .MODE(MODE), .WARM_START(WARM_START), .DIVIDE(DIVIDE),
    .WEIGHT_UNI(WEIGHT_UNI), .WEIGHT_BI(WEIGHT_BI), .KP(KP), .KI(KI), .KP_BI(KP_BI), .KI_BI(KI_BI),
    .LOCK(LOCK), .CAL_WINDOW(CAL_WINDOW), .PRESET_COARSE(PRESET_COARSE), .PRESET_FINE(PRESET_FINE),
    .FINE_PER_COARSE(FINE_PER_COARSE), .GAIN_SCALE(GAIN_SCALE)
  ) regs (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .enable(dco_en), .ref_node(ref_node), .mode(mode), .warm_start(warm_start), .restart(restart),
    .divide(divide), .weight_uni(weight_uni), .weight_bi(weight_bi), .kp(kp), .ki(ki),
    .kp_bi(kp_bi), .ki_bi(ki_bi), .lock(lock), .cal_coarse(cal_coarse), .cal_window(cal_window),
    .cal_fine(cal_fine), .fine_per_coarse(fine_per_coarse), .gain_scale(gain_scale),
    .bad_write(bad_write), .measured(measured),
    .measured_fine_per_coarse(measured_fine_per_coarse), .measured_gain_scale(measured_gain_scale),
    .locked(locked), .lol(lol), .cal_fail(cal_fail), .state(state), .bidirectional(bidirectional),
    .link_allow(link_allow), .stopped(ref_status[24:21]), .coarse_code(ref_status[11:6]),
    .fine_code(ref_status[5:0]), .combined(ref_status[20:12]), .count(window_count)
  );

  assign div_p = 3'(divide - 4'd8);

  // Band counter
  zebrel_band_counter band_counter (
    .clk_half(clk_half), .half_rst_n(half_rst_n), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .count(count), .stalled(stalled)
  );

  // Sequencer
  zebrel_sequencer sequencer (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .enable(dco_en), .mode(mode), .warm_start(warm_start),
    .restart(restart), .cal_coarse(cal_coarse), .cal_window(cal_window), .cal_fine(cal_fine),
    .mesh_locked(mesh_locked), .count(count), .busy(busy), .load_done(load_done),
    .load_request(load_request), .load_coarse(request_coarse), .load_fine(request_fine),
    .clear_request(clear_request), .hold(hold), .run(run), .track(track),
    .bidirectional(bidirectional),
    .measured(measured), .measured_fine_per_coarse(measured_fine_per_coarse),
    .measured_gain_scale(measured_gain_scale), .window_count(window_count), .state(state),
    .cal_fail(cal_fail)
  );

  // Choose the weight and gain set of the mode
  always_comb
    if (mode == MODE_REFERENCE) begin
      weights = WEIGHT_REFERENCE;
      kp_used = kp;
      ki_used = ki;
    end else if (bidirectional) begin
      weights = weight_bi;
      kp_used = kp_bi;
      ki_used = ki_bi;
    end else begin
      weights = weight_uni;
      kp_used = kp;
      ki_used = ki;
    end

  // Scale each mantissa by the measured gain scale, a 1.7 product whose shift grows by 7
  assign wanted = {
    weights,
    12'(kp_used[3:0] * gain_scale), {1'b0, kp_used[7:4]},
    12'(ki_used[3:0] * gain_scale), {1'b0, ki_used[7:4]},
    lock[3:0], lock[7:4], fine_per_coarse, run, track
  };

  // Stage the configuration for the feedback clock
  zebrel_apply #(.CONFIG_BITS(CONFIG_BITS)) applier (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .clk_fb(clk_fb), .fb_rst_n(fb_rst_n),
    .wanted(wanted), .load_request(load_request), .request_coarse(request_coarse),
    .request_fine(request_fine), .clear_request(clear_request), .hold(hold), .busy(busy),
    .load_done(load_done),
    .staged(staged), .staged_load(staged_load), .staged_coarse(staged_coarse),
    .staged_fine(staged_fine), .staged_clear(staged_clear), .apply(apply)
  );

  assign {fb_weights, fb_kp_mantissa, fb_kp_shift, fb_ki_mantissa, fb_ki_shift, fb_lock_threshold,
          fb_lock_window, fb_fine_per_coarse, fb_run, fb_track} = staged;

  // Feedback clock domain
  zebrel_fb #(.PRESET_COARSE(PRESET_COARSE), .PRESET_FINE(PRESET_FINE)) feedback (
    .clk_fb(clk_fb), .rst_n(fb_rst_n), .divide(divide), .bb(bb), .toggle(toggle),
    .tdc({tdc_e, tdc_s, tdc_w, tdc_n}), .apply(apply), .weights(fb_weights),
    .kp_mantissa(fb_kp_mantissa), .kp_shift(fb_kp_shift), .ki_mantissa(fb_ki_mantissa),
    .ki_shift(fb_ki_shift), .lock_threshold(fb_lock_threshold), .lock_window(fb_lock_window),
    .fine_per_coarse(fb_fine_per_coarse), .run(fb_run), .track(fb_track), .load(staged_load),
    .load_coarse(staged_coarse), .load_fine(staged_fine), .clear(staged_clear),
    .coarse_en(coarse_en), .coarse_enb(coarse_enb), .fine_en(fine_en), .fine_enb(fine_enb),
    .coarse_code(coarse_code), .fine_code(fine_code), .combined(combined), .locked(fb_locked),
    .lol(fb_lol), .first_locked(fb_first_locked), .stopped(stopped)
  );

  // Report the feedback domain through a snapshot
  zebrel_status_sync #(.WIDTH(STATUS_BITS)) status_crossing (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .clk_fb(clk_fb), .fb_rst_n(fb_rst_n),
    .status({stopped, combined, coarse_code, fine_code}),
    .ref_status(ref_status)
  );

  // Qualify the lock flags on the reference clock, since clk_fb can stop
  zebrel_flags flags (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .fb_locked(fb_locked), .fb_lol(fb_lol),
    .fb_first_locked(fb_first_locked), .off(state == STATE_OFF),
    .start(clear_request), .running(state == STATE_RUN || state == STATE_RUN_BI), .stalled(stalled),
    .locked(locked), .lol(lol), .link_allow(link_allow)
  );

  // Drive the link enable on clk_fb
  zebrel_link link (.clk_fb(clk_fb), .rst_n(fb_rst_n), .allow(link_allow), .link_en(link_en));

endmodule
