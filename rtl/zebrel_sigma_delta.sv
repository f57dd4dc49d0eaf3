// Dual-edge sigma-delta
module zebrel_sigma_delta (
  input  logic        clk_fb,
  input  logic        rst_n,
  input  logic [17:0] x,
  output logic [5:0]  code_rise,
  output logic [5:0]  code_fall
);

  logic [11:0] residue_rise;
  logic [11:0] residue_fall;
  logic [12:0] sum_rise;
  logic [12:0] sum_fall;

  // Add the fraction to the residue left by the other edge
  assign sum_rise = {1'b0, residue_fall} + {1'b0, x[11:0]};
  assign sum_fall = {1'b0, residue_rise} + {1'b0, x[11:0]};

  // Add the carry to the integer part, held at 63
  function automatic logic [5:0] code(input logic [5:0] whole, input logic carry);
    return (carry && whole != 6'd63) ? whole + 6'd1 : whole;
  endfunction

  assign code_rise = code(x[17:12], sum_rise[12]);
  assign code_fall = code(x[17:12], sum_fall[12]);

  // Keep one residue for each edge
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n)
      residue_rise <= '0;
    else
      residue_rise <= sum_rise[11:0];

  always_ff @(negedge clk_fb or negedge rst_n)
    if (!rst_n)
      residue_fall <= '0;
    else
      residue_fall <= sum_fall[11:0];

endmodule
