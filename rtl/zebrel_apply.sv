// Staged configuration and apply handshake
module zebrel_apply #(
  parameter int CONFIG_BITS = 60
) (
  input  logic                   ref_clk,
  input  logic                   ref_rst_n,
  input  logic                   clk_fb,
  input  logic                   fb_rst_n,

  // wanted configuration and requests (ref_clk)
  input  logic [CONFIG_BITS-1:0] wanted,
  input  logic                   load_request,
  input  logic [5:0]             request_coarse,
  input  logic [15:0]            request_fine,
  input  logic                   clear_request,
  input  logic                   hold,
  output logic                   busy,
  output logic                   load_done,

  // staged values, held from request to acknowledgement
  output logic [CONFIG_BITS-1:0] staged,
  output logic                   staged_load,
  output logic [5:0]             staged_coarse,
  output logic [15:0]            staged_fine,
  output logic                   staged_clear,

  // one-cycle pulse (clk_fb)
  output logic                   apply
);

  logic        request;
  logic [1:0]  acknowledge_sync;
  logic        pending_load;
  logic [5:0]  pending_coarse;
  logic [15:0] pending_fine;
  logic        pending_clear;
  logic        take_load;
  logic [5:0]  take_coarse;
  logic [15:0] take_fine;
  logic        take_clear;
  logic        issue;
  logic [1:0]  request_sync;
  logic        acknowledge;

  // A request in this cycle travels with the apply that leaves now
  assign take_load   = pending_load || load_request;
  assign take_coarse = load_request ? request_coarse : pending_coarse;
  assign take_fine   = load_request ? request_fine : pending_fine;
  assign take_clear  = pending_clear || clear_request;

  // Issue when idle, not held and anything differs from the last apply
  assign busy  = request != acknowledge_sync[1];
  assign issue = !busy && !hold && (take_load || take_clear || wanted != staged);

  // Stage and request on the reference clock
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      request          <= 1'b0;
      acknowledge_sync <= '0;
      pending_load     <= 1'b0;
      pending_coarse   <= '0;
      pending_fine     <= '0;
      pending_clear    <= 1'b0;
      staged           <= '0;
      staged_load      <= 1'b0;
      staged_coarse    <= '0;
      staged_fine      <= '0;
      staged_clear     <= 1'b0;
      load_done        <= 1'b0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};

      // Report a finished load in the first idle cycle, unless a newer one is waiting
      load_done <= busy && acknowledge_sync[0] == request && staged_load && !take_load;

      // Stage everything that leaves, and keep requests that arrive during an apply for the next one
      if (issue) begin
        request       <= ~request;
        staged        <= wanted;
        staged_load   <= take_load;
        staged_clear  <= take_clear;
        pending_load  <= 1'b0;
        pending_clear <= 1'b0;
        if (take_load) begin
          staged_coarse <= take_coarse;
          staged_fine   <= take_fine;
        end
      end else begin
        if (load_request) begin
          pending_load   <= 1'b1;
          pending_coarse <= request_coarse;
          pending_fine   <= request_fine;
        end
        if (clear_request)
          pending_clear <= 1'b1;
      end
    end

  // Bring the request over and answer once the pulse has been given
  always_ff @(posedge clk_fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      request_sync <= '0;
      acknowledge  <= 1'b0;
    end else begin
      request_sync <= {request_sync[0], request};
      acknowledge  <= request_sync[1];
    end

  // The pulse lasts the one clk_fb cycle in which the acknowledgement is about to flip, so zebrel_fb takes its
  // shadows at the edge that sends the acknowledgement.
  assign apply = request_sync[1] != acknowledge;

endmodule
