// Toggle pulse synchroniser
module zebrel_pulse_sync (
  input  logic source_clk,
  input  logic source_rst_n,
  input  logic source_pulse,
  input  logic target_clk,
  input  logic target_rst_n,
  output logic target_pulse
);

  logic       toggle;
  logic [2:0] target_sync;

  // Flip on every source pulse
  always_ff @(posedge source_clk or negedge source_rst_n)
    if (!source_rst_n)
      toggle <= 1'b0;
    else if (source_pulse)
      toggle <= ~toggle;

  // Bring the toggle over and detect its change
  always_ff @(posedge target_clk or negedge target_rst_n)
    if (!target_rst_n)
      target_sync <= '0;
    else
      target_sync <= {target_sync[1:0], toggle};

  assign target_pulse = target_sync[2] ^ target_sync[1];

endmodule
