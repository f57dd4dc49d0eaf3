// Link driver enable
module zebrel_link (
  input  logic clk_fb,
  input  logic rst_n,
  input  logic allow,
  output logic link_en
);

  logic clear_n;
  logic ready;

  // Drop at once when the links are no longer allowed, and release through two clk_fb flops
  assign clear_n = rst_n && allow;

  zebrel_reset_sync release_sync (.clk(clk_fb), .rst_n(clear_n), .rst_sync_n(ready));

  // Change on the falling edge, so that the gated link never starts a shortened high phase
  always_ff @(negedge clk_fb or negedge clear_n)
    if (!clear_n)
      link_en <= 1'b0;
    else
      link_en <= ready;

endmodule
