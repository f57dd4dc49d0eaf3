// Error combiner testbench
`timescale 1ns/1ps
module tb_combiner;
  `include "checks.svh"

  logic [3:0][4:0] error;
  logic [7:0]      weight_code;
  logic [8:0]      combined;

  zebrel_combiner dut (.error(error), .weight_code(weight_code), .combined(combined));

  // Weight each code as the register map defines it
  function automatic int weight(input logic [1:0] code);
    case (code)
      2'd0:    return 0;
      2'd1:    return 1;
      2'd2:    return 2;
      default: return 4;
    endcase
  endfunction

  // Compare in quarter units, since the output carries two fractional bits
  task automatic try(input logic [7:0] codes, input int n, input int w, input int s, input int e);
    int quarters;
    weight_code = codes;
    error = {5'(e), 5'(s), 5'(w), 5'(n)};
    quarters = weight(codes[1:0]) * n + weight(codes[3:2]) * w + weight(codes[5:4]) * s + weight(codes[7:6]) * e;
    #1;
    check($signed(combined) == quarters,
          $sformatf("codes %b errors %0d %0d %0d %0d gives %0d/4, expected %0d/4", codes, n, w, s, e,
                    $signed(combined), quarters));
  endtask

  int seed = 7;
  int value [4];

  initial begin
    // Check that code 3 weighs 4 on every channel
    $display("combiner: weight code 3 on each channel");
    try(8'b00_00_00_11, 15, 0, 0, 0);
    check($signed(combined) == 60, "N at code 3 with +15 gives 15.0");
    try(8'b00_00_11_00, 0, -15, 0, 0);
    check($signed(combined) == -60, "W at code 3 with -15 gives -15.0");
    try(8'b00_11_00_00, 0, 0, 7, 0);
    try(8'b11_00_00_00, 0, 0, 0, -1);

    // Weight sets of a mesh
    $display("combiner: mesh weight sets");
    try(8'b00_00_10_10, 3, -5, 9, 9);
    try(8'b01_01_10_00, 11, 7, -3, 1);
    try(8'b01_01_01_01, 1, 1, 1, -1);
    check($signed(combined) == 2, "four unit weights give (1+1+1-1)/4 = 0.5");
    try(8'b00_00_00_00, 15, 15, 15, 15);

    // Random odd errors under every weight code
    $display("combiner: 400 random cases");
    for (int i = 0; i < 400; i++) begin
      for (int k = 0; k < 4; k++)
        value[k] = 2 * int'($urandom(seed) % 16) - 15;
      try(8'($urandom(seed)), value[0], value[1], value[2], value[3]);
    end

    finish_test();
  end

endmodule
