// Detector capture and decode
module zebrel_capture (
  input  logic            clk_fb,
  input  logic            rst_n,
  input  logic [3:0]      bb,
  input  logic [3:0][7:0] tdc,
  output logic            valid,
  output logic [3:0][4:0] error
);

  logic [3:0]      bb_held;
  logic [3:0][7:0] tdc_held;

  // Sample the detector mid-cycle, away from both comparisons
  always_ff @(negedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      bb_held  <= '0;
      tdc_held <= '0;
      valid    <= 1'b0;
    end else begin
      bb_held  <= bb;
      tdc_held <= tdc;
      valid    <= 1'b1;
    end

  // Count taps, then map to an odd signed error
  function automatic logic [4:0] decode(input logic sign, input logic [7:0] taps);
    logic [3:0] count;
    logic [3:0] magnitude;
    count = '0;
    for (int k = 0; k < 8; k++)
      count = count + {3'd0, taps[k]};
    magnitude = (count > 4'd7) ? 4'd15 : 4'(2 * count + 1);
    return sign ? {1'b0, magnitude} : -{1'b0, magnitude};
  endfunction

  always_comb
    for (int i = 0; i < 4; i++)
      error[i] = decode(bb_held[i], tdc_held[i]);

endmodule
