// Lock flags and link enable
module zebrel_flags (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic fb_locked,
  input  logic fb_lol,
  input  logic off,
  input  logic start,
  input  logic running,
  input  logic stalled,
  output logic locked,
  output logic lol,
  output logic link_allow
);

  logic [1:0] locked_sync;
  logic [1:0] lol_sync;
  logic       fresh;
  logic       armed;
  logic       stall_seen;

  // Bring the clk_fb flags over through two flops each
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      locked_sync <= '0;
      lol_sync    <= '0;
    end else begin
      locked_sync <= {locked_sync[0], fb_locked};
      lol_sync    <= {lol_sync[0], fb_lol};
    end

  // Qualify locked by the sequencer state and the band counter's progress. A start must first see the clk_fb
  // flag low, because the clear of a restart reaches clk_fb a few cycles after the state has moved on. Once
  // locked has risen, a stalled count raises lol, which stays until the next start.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      fresh   <= 1'b0;
      armed   <= 1'b0;
      stall_seen <= 1'b0;
      locked  <= 1'b0;
      lol     <= 1'b0;
    end else begin
      if (off)
        fresh <= 1'b0;
      else if (!locked_sync[1])
        fresh <= 1'b1;

      if (start) begin
        armed   <= 1'b0;
        stall_seen <= 1'b0;
      end else begin
        armed   <= armed || locked;
        stall_seen <= stall_seen || (armed && stalled);
      end

      locked <= running && fresh && locked_sync[1] && !stalled;
      lol    <= lol_sync[1] || (!start && (stall_seen || (armed && stalled)));
    end

  // Allow the links once locked, and stop them from every reset, restart or disable until locked again. A loss
  // of lock leaves them on, so that it does not spread down a chain of followers.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      link_allow <= 1'b0;
    else if (off)
      link_allow <= 1'b0;
    else if (locked)
      link_allow <= 1'b1;

endmodule
