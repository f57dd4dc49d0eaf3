// Register block
module zebrel_regs #(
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
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic        enable,
  output logic        ref_node,
  output logic [1:0]  mode,
  output logic        warm_start,
  output logic        restart,
  output logic [3:0]  divide,
  output logic [7:0]  weight_uni,
  output logic [3:0]  kp_mantissa,
  output logic [3:0]  kp_shift,
  output logic [3:0]  ki_mantissa,
  output logic [3:0]  ki_shift,
  output logic [5:0]  cal_coarse,
  output logic [15:0] cal_fine,
  output logic        bad_write,
  input  logic [5:0]  status_coarse,
  input  logic [5:0]  status_fine,
  input  logic [8:0]  status_error
);

  localparam logic [3:0] ADDR_CTRL       = 4'd0;
  localparam logic [3:0] ADDR_DIV        = 4'd1;
  localparam logic [3:0] ADDR_WEIGHT_UNI = 4'd2;
  localparam logic [3:0] ADDR_KP         = 4'd3;
  localparam logic [3:0] ADDR_KI         = 4'd4;
  localparam logic [3:0] ADDR_CAL_COARSE = 4'd5;
  localparam logic [3:0] ADDR_CAL_FINE   = 4'd6;
  localparam logic [3:0] ADDR_STATUS     = 4'd7;
  localparam logic [3:0] ADDR_ERROR      = 4'd8;

  localparam logic [1:0] MODE_REFUSED = 2'd3;

  logic [3:0] divide_pending;
  logic       ctrl_write;
  logic       ctrl_refused;
  logic       div_write;
  logic       div_refused;

  assign ctrl_write   = we && addr == ADDR_CTRL;
  assign ctrl_refused = wdata[3:2] == MODE_REFUSED;
  assign div_write    = we && addr == ADDR_DIV;
  assign div_refused  = wdata[15:4] != '0 || wdata[3:0] < 4'd9;

  // Decode writes
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      enable         <= ENABLE;
      ref_node       <= REF_NODE;
      mode           <= MODE;
      warm_start     <= WARM_START;
      restart        <= 1'b0;
      divide_pending <= DIVIDE;
      weight_uni     <= WEIGHT_UNI;
      kp_mantissa    <= KP_MANTISSA;
      kp_shift       <= KP_SHIFT;
      ki_mantissa    <= KI_MANTISSA;
      ki_shift       <= KI_SHIFT;
      cal_coarse     <= PRESET_COARSE;
      cal_fine       <= PRESET_FINE;
    end else begin
      restart <= 1'b0;
      if (ctrl_write && !ctrl_refused) begin
        enable     <= wdata[0];
        ref_node   <= wdata[1];
        mode       <= wdata[3:2];
        warm_start <= wdata[4];
        restart    <= wdata[5];
      end
      if (div_write && !div_refused)
        divide_pending <= wdata[3:0];
      if (we && addr == ADDR_WEIGHT_UNI)
        weight_uni <= wdata[7:0];
      if (we && addr == ADDR_KP)
        {kp_shift, kp_mantissa} <= wdata[7:0];
      if (we && addr == ADDR_KI)
        {ki_shift, ki_mantissa} <= wdata[7:0];
      if (we && addr == ADDR_CAL_COARSE)
        cal_coarse <= wdata[5:0];
      if (we && addr == ADDR_CAL_FINE)
        cal_fine <= wdata;
    end

  // Take the divide ratio and clear the error flag at restart
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      divide    <= DIVIDE;
      bad_write <= 1'b0;
    end else begin
      if (restart)
        divide <= divide_pending;
      if ((ctrl_write && ctrl_refused) || (div_write && div_refused))
        bad_write <= 1'b1;
      else if (restart)
        bad_write <= 1'b0;
    end

  // Read back
  always_comb
    case (addr)
      ADDR_CTRL:       rdata = {10'd0, 1'b0, warm_start, mode, ref_node, enable};
      ADDR_DIV:        rdata = {4'd0, divide, 4'd0, divide_pending};
      ADDR_WEIGHT_UNI: rdata = {8'd0, weight_uni};
      ADDR_KP:         rdata = {8'd0, kp_shift, kp_mantissa};
      ADDR_KI:         rdata = {8'd0, ki_shift, ki_mantissa};
      ADDR_CAL_COARSE: rdata = {10'd0, cal_coarse};
      ADDR_CAL_FINE:   rdata = cal_fine;
      ADDR_STATUS:     rdata = {bad_write, 3'd0, status_coarse, status_fine};
      ADDR_ERROR:      rdata = 16'($signed(status_error));
      default:         rdata = '0;
    endcase

endmodule
