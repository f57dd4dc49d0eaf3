// Band tracking
module zebrel_track (
  input  logic       clk_fb,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       blocked,
  input  logic [5:0] fine,
  input  logic [5:0] coarse,
  output logic       step_up,
  output logic       step_down
);

  logic       low;
  logic       high;
  logic       upward;
  logic [3:0] count;
  logic       fire;

  // Watch for the fine code within 4 of either end
  assign low  = fine <= 6'd4;
  assign high = fine >= 6'd59;

  // Step on the 16th consecutive cycle at one end, if the coarse code can move. A load on the same edge takes precedence.
  assign fire      = enable && !blocked && (low || high) && count == 4'd15 && high == upward &&
                     (high ? coarse != 6'd63 : coarse != 6'd0);
  assign step_up   = fire && high;
  assign step_down = fire && low;

  // Count consecutive cycles at the same end
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      count  <= '0;
      upward <= 1'b0;
    end else if (restart || !enable || blocked || !(low || high) || fire) begin
      count  <= '0;
      upward <= high;
    end else if (count != 4'd0 && high != upward) begin
      count  <= 4'd1;
      upward <= high;
    end else begin
      if (count != 4'd15)
        count <= count + 4'd1;
      upward <= high;
    end

endmodule
