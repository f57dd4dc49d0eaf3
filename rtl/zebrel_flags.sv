// Lock flags and link enable
module zebrel_flags (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic fb_locked,
  input  logic fb_lol,
  input  logic fb_first_locked,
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
  logic [1:0] first_sync;
  logic       fresh;
  logic       first_fresh;
  logic       armed;
  logic       stall_seen;

  // Bring the clk_fb flags over through two flops each
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      locked_sync <= '0;
      lol_sync    <= '0;
      first_sync  <= '0;
    end else begin
      locked_sync <= {locked_sync[0], fb_locked};
      lol_sync    <= {lol_sync[0], fb_lol};
      first_sync  <= {first_sync[0], fb_first_locked};
    end

  // Qualify locked by the sequencer state and the band counter's progress. A start must first see the clk_fb
  // flag low, because the clear of a restart reaches clk_fb a few cycles after the state has moved on. Once
  // locked has risen, a stalled count raises lol, which stays until the next start.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      fresh       <= 1'b0;
      first_fresh <= 1'b0;
      armed       <= 1'b0;
      stall_seen  <= 1'b0;
      locked      <= 1'b0;
      lol         <= 1'b0;
    end else begin
      if (off) begin
        fresh       <= 1'b0;
        first_fresh <= 1'b0;
      end else begin
        fresh       <= fresh || !locked_sync[1];
        first_fresh <= first_fresh || !first_sync[1];
      end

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

  // Allow the links once the loop has first locked in this start, and stop them from every reset, restart or
  // disable until then. The first lock comes before the closed-loop coarse step of a cold start, so the
  // followers pull in and measure their own steps while this node measures its one. A loss of lock leaves the
  // links on, so that it does not spread down a chain of followers. As with locked, a start must first see
  // the clk_fb flag low.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      link_allow <= 1'b0;
    else if (off)
      link_allow <= 1'b0;
    else if (running && first_fresh && first_sync[1])
      link_allow <= 1'b1;

endmodule
