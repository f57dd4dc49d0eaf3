// Coarse register and decoder
module zebrel_coarse #(
  parameter logic [5:0] PRESET_COARSE = 6'd32
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [5:0]  preset_code,
  output logic [5:0]  code,
  output logic [62:0] coarse_en,
  output logic [62:0] coarse_enb
);

  // Turn on unit k when k is below the code
  function automatic logic [62:0] thermometer(input logic [5:0] value);
    for (int k = 0; k < 63; k++)
      thermometer[k] = (k < int'(value));
  endfunction

  // Keep the enables in flops so that they change once per load
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      code      <= PRESET_COARSE;
      coarse_en <= thermometer(PRESET_COARSE);
    end else if (load) begin
      code      <= preset_code;
      coarse_en <= thermometer(preset_code);
    end

  assign coarse_enb = ~coarse_en;

endmodule
