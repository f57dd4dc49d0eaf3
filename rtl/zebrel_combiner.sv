// Error combiner
module zebrel_combiner (
  input  logic [3:0][4:0] error,
  input  logic [7:0]      weight_code,
  output logic [8:0]      combined
);

  // Map a weight code to its weight
  function automatic logic [2:0] weight(input logic [1:0] code);
    case (code)
      2'd0:    return 3'd0;
      2'd1:    return 3'd1;
      2'd2:    return 3'd2;
      default: return 3'd4;
    endcase
  endfunction

  // Sum the weighted errors, read with two fractional bits as the exact sum over four
  always_comb begin
    logic signed [8:0] sum;
    logic signed [4:0] term;
    sum = '0;
    for (int i = 0; i < 4; i++) begin
      term = error[i];
      sum  = sum + $signed({6'd0, weight(weight_code[2*i +: 2])}) * 9'(term);
    end
    combined = sum;
  end

endmodule
