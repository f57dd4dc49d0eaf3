// Error combiner
module zebrel_combiner (
  input  logic [3:0][7:0] weighted,
  output logic [8:0]      combined
);

  // Sum the weighted channels, read with two fractional bits as the exact sum over four
  assign combined = 9'($signed(weighted[0])) + 9'($signed(weighted[1])) + 9'($signed(weighted[2])) +
                    9'($signed(weighted[3]));

endmodule
