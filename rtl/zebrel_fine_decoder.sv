// Fine thermometer decoder
module zebrel_fine_decoder #(
  parameter logic [5:0] PRESET_CODE = 6'd32
) (
  input  logic        clk_fb,
  input  logic        rst_n,
  input  logic [5:0]  whole,
  input  logic        carry_rise,
  input  logic        carry_fall,
  output logic [62:0] fine_en,
  output logic [62:0] fine_enb
);

  logic [62:0] held_rise;
  logic [62:0] held_fall;
  logic [62:0] held_fall_b;
  logic [62:0] fall_base;
  logic [62:0] fall_unit;

  // Turn on unit k when k is below whole plus carry, the carry reaching only unit whole
  function automatic logic [62:0] thermometer(input logic [5:0] base, input logic carry);
    return ~('1 << base) | ({63{carry}} & 63'(64'd1 << base));
  endfunction

  // Store each edge's pattern relative to the other edge's flops
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n)
      held_rise <= thermometer(PRESET_CODE, 1'b0);
    else
      held_rise <= thermometer(whole, carry_rise) ^ held_fall;

  // Form the falling pattern without the carry from the rising edge's flops, so that the late carry only
  // flips unit whole
  assign fall_base = thermometer(whole, 1'b0) ^ held_rise;
  assign fall_unit = {63{carry_fall}} & 63'(64'd1 << whole);

  // Keep a second falling flop for the complement, so that both polarities come from matched flops and XOR gates
  always_ff @(negedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      held_fall   <= '0;
      held_fall_b <= '1;
    end else begin
      held_fall   <= fall_base ^ fall_unit;
      held_fall_b <= ~fall_base ^ fall_unit;
    end

  // Only one of the two flops of a gate changes at an edge, so the enables cannot glitch between edges
  assign fine_en  = held_rise ^ held_fall;
  assign fine_enb = held_rise ^ held_fall_b;

endmodule
