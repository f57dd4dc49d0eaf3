// Status handshake into the register clock
module zebrel_status_sync #(
  parameter int WIDTH = 27
) (
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  input  logic             clk_fb,
  input  logic             fb_rst_n,
  input  logic [WIDTH-1:0] status,
  output logic [WIDTH-1:0] ref_status
);

  logic             request;
  logic [1:0]       acknowledge_sync;
  logic [1:0]       request_sync;
  logic             acknowledge;
  logic [WIDTH-1:0] snapshot;

  // Take a snapshot when a new request arrives
  always_ff @(posedge clk_fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      request_sync <= '0;
      acknowledge  <= 1'b0;
      snapshot     <= '0;
    end else begin
      request_sync <= {request_sync[0], request};
      if (request_sync[1] != acknowledge) begin
        acknowledge <= request_sync[1];
        snapshot    <= status;
      end
    end

  // Copy the snapshot once it is acknowledged, then ask again. The snapshot holds still until the next request
  // has crossed, so its bits are sampled without a synchroniser.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      request          <= 1'b0;
      acknowledge_sync <= '0;
      ref_status       <= '0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      if (acknowledge_sync[1] == request) begin
        request    <= ~request;
        ref_status <= snapshot;
      end
    end

endmodule
