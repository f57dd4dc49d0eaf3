// Coarse register and decoder
module zebrel_coarse #(
  parameter logic [5:0] PRESET_COARSE = 6'd32
) (
  input  logic        clk_fb,
  input  logic        rst_n,
  input  logic        load,
  input  logic [5:0]  load_code,
  input  logic        step_up,
  input  logic        step_down,
  output logic [5:0]  code,
  output logic [62:0] coarse_en,
  output logic [62:0] coarse_enb
);

  logic [62:0] level;

  // Turn on unit k when k is below the code
  function automatic logic [62:0] thermometer(input logic [5:0] value);
    return ~('1 << value);
  endfunction

  // Load or step the code on the rising edge that moves x
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      code  <= PRESET_COARSE;
      level <= thermometer(PRESET_COARSE);
    end else if (load) begin
      code  <= load_code;
      level <= thermometer(load_code);
    end else if (step_up) begin
      code  <= code + 6'd1;
      level <= {level[61:0], 1'b1};
    end else if (step_down) begin
      code  <= code - 6'd1;
      level <= {1'b0, level[62:1]};
    end

  // Drive the enables on the falling edge, together with the first fine code of the new x. Each polarity has its own flop so that the pair switches together.
  always_ff @(negedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      coarse_en  <= thermometer(PRESET_COARSE);
      coarse_enb <= ~thermometer(PRESET_COARSE);
    end else begin
      coarse_en  <= level;
      coarse_enb <= ~level;
    end

endmodule
