// Proportional-integral loop filter
module zebrel_pi #(
  parameter logic [15:0] PRESET_FINE = 16'h8000
) (
  input  logic        clk_fb,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        load,
  input  logic [15:0] preset_fine,
  input  logic [3:0]  kp_mantissa,
  input  logic [3:0]  kp_shift,
  input  logic [3:0]  ki_mantissa,
  input  logic [3:0]  ki_shift,
  input  logic [8:0]  error,
  output logic [17:0] x
);

  localparam logic [17:0] TOP = '1;

  // Scale the error by a gain into 12 fractional bits
  function automatic logic signed [23:0] scale(input logic [3:0] mantissa, input logic [3:0] shift,
                                               input logic [8:0] value);
    logic signed [13:0] product;
    logic signed [23:0] aligned;
    product = $signed({10'd0, mantissa}) * $signed({{5{value[8]}}, value});
    aligned = {product, 10'd0};
    return aligned >>> shift;
  endfunction

  // Add a signed step and clamp to the fine range
  function automatic logic [17:0] clamp_add(input logic [17:0] base, input logic signed [23:0] step);
    logic signed [24:0] sum;
    sum = $signed({7'd0, base}) + $signed({step[23], step});
    if (sum < 0)
      return '0;
    else if (sum > $signed({7'd0, TOP}))
      return TOP;
    else
      return sum[17:0];
  endfunction

  logic        [17:0] integrator;
  logic signed [23:0] proportional;
  logic signed [23:0] integral;

  // Floor gain terms below 2^-12, which only shifts over 10 can produce
  assign proportional = scale(kp_mantissa, kp_shift, error);
  assign integral     = scale(ki_mantissa, ki_shift, error);

  // Update the integrator and the output together
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      integrator <= {PRESET_FINE, 2'b00};
      x          <= {PRESET_FINE, 2'b00};
    end else if (load) begin
      integrator <= {preset_fine, 2'b00};
      x          <= {preset_fine, 2'b00};
    end else if (enable) begin
      integrator <= clamp_add(integrator, integral);
      x          <= clamp_add(integrator, proportional);
    end

endmodule
