// Proportional-integral loop filter
module zebrel_pi #(
  parameter logic [15:0] PRESET_FINE = 16'h8000
) (
  input  logic            clk_fb,
  input  logic            rst_n,
  input  logic            run,
  input  logic            load,
  input  logic [15:0]     load_fine,
  input  logic [26:0]     kp_gain,
  input  logic [28:0]     kp_triple,
  input  logic [26:0]     ki_gain,
  input  logic [28:0]     ki_triple,
  input  logic [3:0][5:0] low_select,
  input  logic [3:0][3:0] high_select,
  input  logic [3:0][1:0] negative,
  input  logic [7:0]      fine_per_coarse,
  input  logic            step_up,
  input  logic            step_down,
  output logic [17:0]     x
);

  localparam logic [17:0] TOP      = 18'(63 << 12);
  localparam logic [26:0] TOP_WIDE = 27'(63) << 21;

  logic [26:0]      integrator;
  logic [37:0]      band_row;
  logic [7:0][37:0] kp_rows;
  logic [7:0][37:0] ki_rows;
  logic [37:0]      kp_constant;
  logic [37:0]      ki_constant;
  logic [37:0]      integrator_sum;
  logic [37:0]      integrator_carry;
  logic             integrator_negative;
  logic             integrator_above;
  logic [26:0]      integrator_value;
  logic [26:0]      integrator_next;
  logic [37:0]      x_sum;
  logic [37:0]      x_carry;
  logic             x_negative;
  logic             x_above;
  logic [17:0]      x_value;
  logic [17:0]      x_next;
  logic [26:0]      preset_wide;
  logic [26:0]      load_wide;

  // Take a 6.10 code into 6.21, held at 63.0
  function automatic logic [26:0] widen(input logic [15:0] fine);
    return (fine > 16'(63 << 10)) ? TOP_WIDE : {fine, 11'd0};
  endfunction

  // Add three words in carry-save form
  function automatic logic [1:0][37:0] compress(input logic [37:0] first_word, input logic [37:0] second_word,
                                                input logic [37:0] third_word);
    return {((first_word & second_word) | (third_word & (first_word ^ second_word))) << 1,
            first_word ^ second_word ^ third_word};
  endfunction

  // Move x and the integrator by FINE_PER_COARSE against a coarse step
  always_comb
    if (step_down)
      band_row = 38'(fine_per_coarse) << 19;
    else if (step_up)
      band_row = -(38'(fine_per_coarse) << 19);
    else
      band_row = '0;

  // Two radix-8 digits of each channel's odd error s (2 m + 1), for both gains, so that neither x nor the
  // integrator waits for the combined error. The capture has already chosen which weighted multiple of the
  // gain each digit takes, and a negative digit inverts its row.
  function automatic logic [1:0][37:0] digit_rows(input logic [5:0] low, input logic [3:0] high,
                                                  input logic [1:0] inverted, input logic [26:0] gain,
                                                  input logic [28:0] triple);
    logic [32:0] low_multiple;
    logic [32:0] high_multiple;
    low_multiple  = ({33{low[0]}} & 33'(gain)) | ({33{low[1]}} & (33'(gain) << 1)) |
                    ({33{low[2]}} & (33'(gain) << 2)) | ({33{low[3]}} & 33'(triple)) |
                    ({33{low[4]}} & (33'(triple) << 1)) | ({33{low[5]}} & (33'(triple) << 2));
    high_multiple = ({33{high[0]}} & (33'(gain) << 3)) | ({33{high[1]}} & (33'(gain) << 4)) |
                    ({33{high[2]}} & (33'(gain) << 5)) | ({33{high[3]}} & (33'(gain) << 6));
    return {{38{inverted[1]}} ^ 38'(high_multiple), {38{inverted[0]}} ^ 38'(low_multiple)};
  endfunction

  for (genvar i = 0; i < 4; i++) begin : channel
    assign kp_rows[2*i +: 2] = digit_rows(low_select[i], high_select[i], negative[i], kp_gain, kp_triple);
    assign ki_rows[2*i +: 2] = digit_rows(low_select[i], high_select[i], negative[i], ki_gain, ki_triple);
  end

  // Count the +1s that complete the negations. x adds the half that rounds it to 2^-12.
  assign ki_constant = 38'($countones(negative));
  assign kp_constant = 38'($countones(negative)) + 38'(1 << 8);

  // Add eleven words in carry-save form: eight digit rows, the constant, the integrator and the band step
  function automatic logic [1:0][37:0] eleven(input logic [7:0][37:0] rows, input logic [37:0] constant,
                                              input logic [37:0] base, input logic [37:0] band);
    logic [1:0][37:0] first, second, third, fourth, fifth, sixth, seventh, eighth;
    first   = compress(rows[0], rows[1], rows[2]);
    second  = compress(rows[3], rows[4], rows[5]);
    third   = compress(rows[6], rows[7], constant);
    fourth  = compress(base, band, first[0]);
    fifth   = compress(first[1], second[0], second[1]);
    sixth   = compress(third[0], third[1], fourth[0]);
    seventh = compress(fourth[1], fifth[0], fifth[1]);
    eighth  = compress(sixth[0], sixth[1], seventh[0]);
    return compress(eighth[0], eighth[1], seventh[1]);
  endfunction

  // Carries into each bit of a sum of two words, by a Kogge-Stone prefix tree, so that the clamps see the sign
  // after six levels instead of a ripple
  function automatic logic [37:0] carries(input logic [37:0] first_word, input logic [37:0] second_word);
    logic [37:0] generated;
    logic [37:0] propagated;
    generated  = first_word & second_word;
    propagated = first_word ^ second_word;
    // Update the prefix bit by bit. The same levels written as whole-vector shifts, with or without the
    // propagate bits below the span, were mapped into a slower filter path, which missed setup at ss by 0.5 to
    // 1.0 ns once placed.
    for (int span = 1; span < 38; span *= 2)
      for (int bit_index = 37; bit_index >= span; bit_index--) begin
        generated[bit_index]  = generated[bit_index] | (propagated[bit_index] & generated[bit_index - span]);
        propagated[bit_index] = propagated[bit_index] & propagated[bit_index - span];
      end
    return {generated[36:0], 1'b0};
  endfunction

  // Add a sum and a carry word
  function automatic logic [37:0] add(input logic [37:0] sum_word, input logic [37:0] carry_word);
    return sum_word ^ carry_word ^ carries(sum_word, carry_word);
  endfunction

  // Tell whether the total of a sum and a carry word is above a limit or below zero. The limit is tested by a
  // second adder beside the first, so the clamp waits for no compare.
  function automatic logic [1:0] bounds(input logic [37:0] sum_word, input logic [37:0] carry_word,
                                        input logic [37:0] limit);
    logic [1:0][37:0] beyond;
    beyond = compress(sum_word, carry_word, ~limit);
    return {!1'(add(beyond[0], beyond[1]) >> 37), 1'(add(sum_word, carry_word) >> 37)};
  endfunction

  // Integrator: exact in 2^-21 of a code, clamped to 0 and 63.0 as it is written
  assign {integrator_carry, integrator_sum} = eleven(ki_rows, ki_constant, 38'(integrator), band_row);
  assign {integrator_above, integrator_negative} = bounds(integrator_sum, integrator_carry, 38'(TOP_WIDE));
  assign integrator_value = 27'(add(integrator_sum, integrator_carry));
  assign integrator_next  = integrator_negative ? '0 : integrator_above ? TOP_WIDE : integrator_value;

  // Output: the integrator before this cycle's error plus the proportional term, rounded half up at 2^-12,
  // which is half away from zero for every x that is not clamped, and clamped to 0 and 63.0
  assign {x_carry, x_sum} = eleven(kp_rows, kp_constant, 38'(integrator), band_row);
  assign {x_above, x_negative} = bounds(x_sum, x_carry, 38'({TOP, 9'h1FF}));
  assign x_value = 18'(add(x_sum, x_carry) >> 9);
  assign x_next  = x_negative ? '0 : x_above ? TOP : x_value;

  assign preset_wide = widen(PRESET_FINE);
  assign load_wide   = widen(load_fine);

  // Update the integrator and the output together
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      integrator <= preset_wide;
      x          <= preset_wide[26:9];
    end else if (load) begin
      integrator <= load_wide;
      x          <= load_wide[26:9];
    end else if (run) begin
      integrator <= integrator_next;
      x          <= x_next;
    end

endmodule
