// Fine thermometer decoder
module zebrel_fine_decoder #(
  parameter logic [5:0] PRESET_CODE = 6'd32
) (
  input  logic        clk_fb,
  input  logic        rst_n,
  input  logic [5:0]  code_rise,
  input  logic [5:0]  code_fall,
  output logic [62:0] fine_en,
  output logic [62:0] fine_enb
);

  // Turn on unit k when k is below the code
  function automatic logic [62:0] thermometer(input logic [5:0] code);
    for (int k = 0; k < 63; k++)
      thermometer[k] = (k < int'(code));
  endfunction

  logic [62:0] held_rise;
  logic [62:0] held_fall;

  // Store each edge's pattern relative to the other edge's flops
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n)
      held_rise <= thermometer(PRESET_CODE);
    else
      held_rise <= thermometer(code_rise) ^ held_fall;

  always_ff @(negedge clk_fb or negedge rst_n)
    if (!rst_n)
      held_fall <= '0;
    else
      held_fall <= thermometer(code_fall) ^ held_rise;

  // Each output is the XOR of one rising and one falling flop, and only one of them can change at an edge, so the enables cannot glitch between edges.
  assign fine_en  = held_rise ^ held_fall;
  assign fine_enb = ~fine_en;

endmodule
