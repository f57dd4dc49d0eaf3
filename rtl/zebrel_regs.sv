// Register block
module zebrel_regs #(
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
  input  logic        rst_n,

  // bus
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  // fields
  output logic        enable,
  output logic        ref_node,
  output logic [1:0]  mode,
  output logic        warm_start,
  output logic        restart,
  output logic [3:0]  divide,
  output logic [7:0]  weight_uni,
  output logic [7:0]  weight_bi,
  output logic [7:0]  kp,
  output logic [7:0]  ki,
  output logic [7:0]  kp_bi,
  output logic [7:0]  ki_bi,
  output logic [7:0]  lock,
  output logic [5:0]  cal_coarse,
  output logic [3:0]  cal_window,
  output logic [15:0] cal_fine,
  output logic [7:0]  fine_per_coarse,
  output logic [7:0]  gain_scale,
  output logic        bad_write,

  // measurement results
  input  logic        measured,
  input  logic [7:0]  measured_fine_per_coarse,
  input  logic [7:0]  measured_gain_scale,

  // status
  input  logic        locked,
  input  logic        lol,
  input  logic        cal_fail,
  input  logic [3:0]  state,
  input  logic        bidirectional,
  input  logic        link_allow,
  input  logic [3:0]  stopped,
  input  logic [5:0]  coarse_code,
  input  logic [5:0]  fine_code,
  input  logic [8:0]  combined,
  input  logic [15:0] count
);

  localparam logic [3:0] ADDR_CTRL       = 4'd0;
  localparam logic [3:0] ADDR_DIV        = 4'd1;
  localparam logic [3:0] ADDR_WEIGHT_UNI = 4'd2;
  localparam logic [3:0] ADDR_WEIGHT_BI  = 4'd3;
  localparam logic [3:0] ADDR_KP         = 4'd4;
  localparam logic [3:0] ADDR_KI         = 4'd5;
  localparam logic [3:0] ADDR_KP_BI      = 4'd6;
  localparam logic [3:0] ADDR_KI_BI      = 4'd7;
  localparam logic [3:0] ADDR_LOCK       = 4'd8;
  localparam logic [3:0] ADDR_CAL        = 4'd9;
  localparam logic [3:0] ADDR_CAL_FINE   = 4'd10;
  localparam logic [3:0] ADDR_FPC        = 4'd11;
  localparam logic [3:0] ADDR_STATUS     = 4'd12;
  localparam logic [3:0] ADDR_CODES      = 4'd13;
  localparam logic [3:0] ADDR_ERROR      = 4'd14;
  localparam logic [3:0] ADDR_COUNT      = 4'd15;

  // Map a weight code to its weight
  function automatic logic [2:0] weight(input logic [1:0] code);
    case (code)
      2'd0:    return 3'd0;
      2'd1:    return 3'd1;
      2'd2:    return 3'd2;
      default: return 3'd4;
    endcase
  endfunction

  // Accept only weights that sum to 4
  function automatic logic weights_valid(input logic [7:0] codes);
    logic [4:0] sum;
    sum = 5'(weight(codes[1:0])) + 5'(weight(codes[3:2])) + 5'(weight(codes[5:4]))
        + 5'(weight(codes[7:6]));
    return sum == 5'd4;
  endfunction

  // Check the writable fields of the addressed register
  function automatic logic refusal(input logic [3:0] where, input logic [15:0] value);
    case (where)
      ADDR_CTRL:       return value[3:2] == 2'd3;
      ADDR_DIV:        return value[3:0] < 4'd9;
      ADDR_WEIGHT_UNI,
      ADDR_WEIGHT_BI:  return !weights_valid(value[7:0]);
      ADDR_KP,
      ADDR_KI,
      ADDR_KP_BI,
      ADDR_KI_BI:      return value[3:0] == 4'd0;
      ADDR_LOCK:       return value[3:0] == 4'd0 || value[3:0] > 4'd13
                           || value[7:4] < 4'd2 || value[7:4] > 4'd10;
      ADDR_CAL:        return value[7:0] > 8'd63 || value[11:8] < 4'd8 || value[11:8] > 4'd12;
      ADDR_CAL_FINE:   return 1'b0;
      ADDR_FPC:        return value[7:0] < 8'd16 || value[15:8] == 8'd0;
      default:         return 1'b1;
    endcase
  endfunction

  logic [3:0] divide_pending;
  logic       refused;

  assign refused = refusal(addr, wdata);

  // Decode writes
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      enable          <= ENABLE;
      ref_node        <= REF_NODE;
      mode            <= MODE;
      warm_start      <= WARM_START;
      restart         <= 1'b0;
      divide_pending  <= DIVIDE;
      weight_uni      <= WEIGHT_UNI;
      weight_bi       <= WEIGHT_BI;
      kp              <= KP;
      ki              <= KI;
      kp_bi           <= KP_BI;
      ki_bi           <= KI_BI;
      lock            <= LOCK;
      cal_coarse      <= PRESET_COARSE;
      cal_window      <= CAL_WINDOW;
      cal_fine        <= PRESET_FINE;
      fine_per_coarse <= FINE_PER_COARSE;
      gain_scale      <= GAIN_SCALE;
    end else begin
      restart <= 1'b0;
      if (we && !refused)
        case (addr)
          ADDR_CTRL: begin
            enable     <= wdata[0];
            ref_node   <= wdata[1];
            mode       <= wdata[3:2];
            warm_start <= wdata[4];
            restart    <= wdata[5];
          end
          ADDR_DIV:        divide_pending <= wdata[3:0];
          ADDR_WEIGHT_UNI: weight_uni <= wdata[7:0];
          ADDR_WEIGHT_BI:  weight_bi <= wdata[7:0];
          ADDR_KP:         kp <= wdata[7:0];
          ADDR_KI:         ki <= wdata[7:0];
          ADDR_KP_BI:      kp_bi <= wdata[7:0];
          ADDR_KI_BI:      ki_bi <= wdata[7:0];
          ADDR_LOCK:       lock <= wdata[7:0];
          ADDR_CAL: begin
            cal_coarse <= wdata[5:0];
            cal_window <= wdata[11:8];
          end
          ADDR_CAL_FINE:   cal_fine <= wdata;
          ADDR_FPC: begin
            fine_per_coarse <= wdata[7:0];
            gain_scale      <= wdata[15:8];
          end
          default: ;
        endcase

      // The measurement wins over a bus write in the same cycle
      if (measured) begin
        fine_per_coarse <= measured_fine_per_coarse;
        gain_scale      <= measured_gain_scale;
      end
    end

  // Take the divide ratio and clear the error flag at restart
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      divide    <= DIVIDE;
      bad_write <= 1'b0;
    end else begin
      if (restart)
        divide <= divide_pending;
      if (we && refused)
        bad_write <= 1'b1;
      else if (restart)
        bad_write <= 1'b0;
    end

  // Read back
  always_comb
    case (addr)
      ADDR_CTRL:       rdata = {11'd0, warm_start, mode, ref_node, enable};
      ADDR_DIV:        rdata = {4'd0, divide, 4'd0, divide_pending};
      ADDR_WEIGHT_UNI: rdata = {8'd0, weight_uni};
      ADDR_WEIGHT_BI:  rdata = {8'd0, weight_bi};
      ADDR_KP:         rdata = {8'd0, kp};
      ADDR_KI:         rdata = {8'd0, ki};
      ADDR_KP_BI:      rdata = {8'd0, kp_bi};
      ADDR_KI_BI:      rdata = {8'd0, ki_bi};
      ADDR_LOCK:       rdata = {8'd0, lock};
      ADDR_CAL:        rdata = {4'd0, cal_window, 2'd0, cal_coarse};
      ADDR_CAL_FINE:   rdata = cal_fine;
      ADDR_FPC:        rdata = {gain_scale, fine_per_coarse};
      ADDR_STATUS:     rdata = {2'd0, link_allow, stopped, bidirectional, state, bad_write, cal_fail, lol, locked};
      ADDR_CODES:      rdata = {2'd0, coarse_code, 2'd0, fine_code};
      ADDR_ERROR:      rdata = 16'($signed(combined));
      ADDR_COUNT:      rdata = count;
      default:         rdata = '0;
    endcase

endmodule
