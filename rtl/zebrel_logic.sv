// Clock node logic
module zebrel_logic #(
  parameter logic        ENABLE        = 1'b1,
  parameter logic        REF_NODE      = 1'b1,
  parameter logic [1:0]  MODE          = 2'd0,
  parameter logic        WARM_START    = 1'b1,
  parameter logic [3:0]  DIVIDE        = 4'd12,
  parameter logic [7:0]  WEIGHT_UNI    = 8'h03,
  parameter logic [3:0]  KP_MANTISSA   = 4'd1,
  parameter logic [3:0]  KP_SHIFT      = 4'd2,
  parameter logic [3:0]  KI_MANTISSA   = 4'd1,
  parameter logic [3:0]  KI_SHIFT      = 4'd7,
  parameter logic [5:0]  PRESET_COARSE = 6'd32,
  parameter logic [15:0] PRESET_FINE   = 16'h8000
) (
  input  logic        ref_clk,
  input  logic        clk_fb,
  input  logic        rst_n,
  input  logic [3:0]  bb,
  input  logic [7:0]  tdc_n,
  input  logic [7:0]  tdc_w,
  input  logic [7:0]  tdc_s,
  input  logic [7:0]  tdc_e,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [62:0] coarse_en,
  output logic [62:0] coarse_enb,
  output logic [62:0] fine_en,
  output logic [62:0] fine_enb,
  output logic [2:0]  div_p,
  output logic        dco_en,
  output logic        ref_node,
  output logic [15:0] rdata,
  output logic        bad_write
);

  localparam logic [1:0] MODE_REFERENCE = 2'd0;
  localparam logic [7:0] WEIGHT_REFERENCE = 8'h03;

  logic        ref_rst_n;
  logic        fb_rst_n;
  logic [1:0]  mode;
  logic        warm_start;
  logic        restart;
  logic [3:0]  divide;
  logic [7:0]  weight_uni;
  logic [3:0]  kp_mantissa;
  logic [3:0]  kp_shift;
  logic [3:0]  ki_mantissa;
  logic [3:0]  ki_shift;
  logic [5:0]  cal_coarse;
  logic [15:0] cal_fine;
  logic [5:0]  coarse_code;
  logic [5:0]  status_fine;
  logic [8:0]  status_error;
  logic        warm_load;
  logic        fb_load;
  logic        valid;
  logic [3:0][4:0] error;
  logic [7:0]  weight_code;
  logic [8:0]  combined;
  logic [17:0] x;
  logic [5:0]  code_rise;
  logic [5:0]  code_fall;

  // Synchronise reset release in each domain
  zebrel_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  zebrel_reset_sync fb_reset (.clk(clk_fb), .rst_n(rst_n), .rst_sync_n(fb_rst_n));

  // Registers
  zebrel_regs #(
    .ENABLE(ENABLE), .REF_NODE(REF_NODE), .MODE(MODE), .WARM_START(WARM_START), .DIVIDE(DIVIDE),
    .WEIGHT_UNI(WEIGHT_UNI), .KP_MANTISSA(KP_MANTISSA), .KP_SHIFT(KP_SHIFT),
    .KI_MANTISSA(KI_MANTISSA), .KI_SHIFT(KI_SHIFT),
    .PRESET_COARSE(PRESET_COARSE), .PRESET_FINE(PRESET_FINE)
  ) regs (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .enable(dco_en), .ref_node(ref_node), .mode(mode), .warm_start(warm_start), .restart(restart),
    .divide(divide), .weight_uni(weight_uni), .kp_mantissa(kp_mantissa), .kp_shift(kp_shift),
    .ki_mantissa(ki_mantissa), .ki_shift(ki_shift), .cal_coarse(cal_coarse), .cal_fine(cal_fine),
    .bad_write(bad_write), .status_coarse(coarse_code), .status_fine(status_fine),
    .status_error(status_error)
  );

  assign div_p = 3'(divide - 4'd8);

  // Coarse code on the reference clock
  assign warm_load = restart && warm_start;

  zebrel_coarse #(.PRESET_COARSE(PRESET_COARSE)) coarse (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .load(warm_load), .preset_code(cal_coarse),
    .code(coarse_code), .coarse_en(coarse_en), .coarse_enb(coarse_enb)
  );

  // Pass the warm start to the feedback clock
  zebrel_pulse_sync warm_sync (
    .source_clk(ref_clk), .source_rst_n(ref_rst_n), .source_pulse(warm_load),
    .target_clk(clk_fb), .target_rst_n(fb_rst_n), .target_pulse(fb_load)
  );

  // Capture and decode the detector
  zebrel_capture capture (
    .clk_fb(clk_fb), .rst_n(fb_rst_n), .bb(bb), .tdc({tdc_e, tdc_s, tdc_w, tdc_n}),
    .valid(valid), .error(error)
  );

  // Weights, gains and the fine preset cross from ref_clk without synchronisers. Change them only while the loop is held or when a one-cycle mix of old and new bits is harmless.
  assign weight_code = (mode == MODE_REFERENCE) ? WEIGHT_REFERENCE : weight_uni;

  zebrel_combiner combiner (.error(error), .weight_code(weight_code), .combined(combined));

  // Filter
  zebrel_pi #(.PRESET_FINE(PRESET_FINE)) pi (
    .clk_fb(clk_fb), .rst_n(fb_rst_n), .enable(valid), .load(fb_load), .preset_fine(cal_fine),
    .kp_mantissa(kp_mantissa), .kp_shift(kp_shift), .ki_mantissa(ki_mantissa), .ki_shift(ki_shift),
    .error(combined), .x(x)
  );

  // Dither and decode the fine code
  zebrel_sigma_delta sigma_delta (
    .clk_fb(clk_fb), .rst_n(fb_rst_n), .x(x), .code_rise(code_rise), .code_fall(code_fall)
  );

  zebrel_fine_decoder #(.PRESET_CODE(PRESET_FINE[15:10])) fine_decoder (
    .clk_fb(clk_fb), .rst_n(fb_rst_n), .code_rise(code_rise), .code_fall(code_fall),
    .fine_en(fine_en), .fine_enb(fine_enb)
  );

  // Report the fine code and the last error
  zebrel_status_sync #(.PRESET_FINE(PRESET_FINE[15:10])) status (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .clk_fb(clk_fb), .fb_rst_n(fb_rst_n),
    .fine(x[17:12]), .error(combined), .ref_fine(status_fine), .ref_error(status_error)
  );

endmodule
