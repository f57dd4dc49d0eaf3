// Fine thermometer decoder
module zebrel_fine_decoder #(
  parameter logic [5:0] PRESET_CODE = 6'd32
) (
  input  logic             clk_fb,
  input  logic             rst_n,
  input  logic [5:0]       whole,
  input  logic [5:0]       fraction,
  input  logic [7:0][5:0]  fraction_copies,
  input  logic [23:0]      fall_threshold,
  input  logic [7:0][23:0] fall_threshold_copies,
  input  logic             carry_rise,
  output logic             carry_fall,
  output logic [62:0]      fine_en,
  output logic [62:0]      fine_enb
);

  logic [62:0] held_rise;
  logic [62:0] held_fall;
  logic [62:0] held_fall_b;
  logic [62:0] fall_base;
  logic [62:0] fall_unit;
  logic        top;
  logic [7:0]  group_carry;

  // Turn on unit k when k is below whole plus carry, the carry reaching only unit whole
  function automatic logic [62:0] thermometer(input logic [5:0] base, input logic carry);
    return ~('1 << base) | ({63{carry}} & 63'(64'd1 << base));
  endfunction

  // Compare the fraction's top six bits with the sigma-delta's threshold, held as three octal vectors, each read
  // through an 8-way mux, so that this half-cycle path has no carry chain that synthesis could ripple
  function automatic logic decide(input logic [5:0] bits, input logic [23:0] vectors);
    logic [7:0] above;
    logic [7:0] digit;
    logic [7:0] low;
    {above, digit, low} = vectors;
    return above[bits[5:3]] || (digit[bits[5:3]] && low[bits[2:0]]);
  endfunction

  assign top        = whole == 6'd63;
  assign carry_fall = !top && decide(fraction, fall_threshold);

  // Decide the carry once for each group of eight units from the group's own copies of the fraction and the
  // threshold, so that no decision or flop drives more than eight units and the carry needs no buffer tree
  for (genvar g = 0; g < 8; g++) begin : group
    assign group_carry[g] = !top && decide(fraction_copies[g], fall_threshold_copies[g]);
  end

  // Store each edge's pattern relative to the other edge's flops
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n)
      held_rise <= thermometer(PRESET_CODE, 1'b0);
    else
      held_rise <= thermometer(whole, carry_rise) ^ held_fall;

  // Form the falling pattern without the carry from the rising edge's flops, so that the late carry only
  // flips unit whole
  assign fall_base = thermometer(whole, 1'b0) ^ held_rise;
  for (genvar k = 0; k < 63; k++) begin : unit
    assign fall_unit[k] = group_carry[k / 8] && whole == 6'(k);
  end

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
