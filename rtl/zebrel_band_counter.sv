// Band counter on clk_half
module zebrel_band_counter (
  input  logic        clk_half,
  input  logic        half_rst_n,
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  output logic [15:0] count,
  output logic        stalled
);

  logic [15:0] binary;
  logic [15:0] binary_next;
  logic [15:0] gray;
  logic [15:0] gray_meta;
  logic [15:0] gray_sync;
  logic [15:0] decoded;
  logic [15:0] gray_last;
  logic [1:0]  quiet;

  // Count in binary and keep a Gray copy, so that only one bit changes per edge
  assign binary_next = binary + 16'd1;

  always_ff @(posedge clk_half or negedge half_rst_n)
    if (!half_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // Bring the Gray copy over through two flops. The bus skew must stay below one clk_half period, because a
  // sample may then catch one bit in transition and reads the old or the new count.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  // Convert back to binary
  function automatic logic [15:0] binary_of(input logic [15:0] code);
    for (int k = 0; k < 16; k++)
      binary_of[k] = ^(code >> k);
  endfunction

  assign decoded = binary_of(gray_sync);

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      count <= '0;
    else
      count <= decoded;

  // Flag a count that has not advanced over 4 samples. clk_half rises every 2 reference cycles near lock, so a
  // sample that catches an edge in flight stretches one gap to 3 at most.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_last <= '0;
      quiet     <= '0;
    end else begin
      gray_last <= gray_sync;
      if (gray_sync != gray_last)
        quiet <= '0;
      else if (quiet != 2'd3)
        quiet <= quiet + 2'd1;
    end

  assign stalled = quiet == 2'd3;

endmodule
