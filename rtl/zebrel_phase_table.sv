// Divider phase table
module zebrel_phase_table (
  input  logic [3:0] divide,
  output logic [3:0] high,
  output logic [3:0] low
);

  // Count the DCO cycles of each clk_fb phase. A divide outside 9 to 15 is refused by the register block, so it takes the N = 12 row.
  always_comb
    case (divide)
      4'd9:    {high, low} = {4'd4, 4'd5};
      4'd10:   {high, low} = {4'd5, 4'd5};
      4'd11:   {high, low} = {4'd6, 4'd5};
      4'd13:   {high, low} = {4'd7, 4'd6};
      4'd14:   {high, low} = {4'd8, 4'd6};
      4'd15:   {high, low} = {4'd9, 4'd6};
      default: {high, low} = {4'd6, 4'd6};
    endcase

endmodule
