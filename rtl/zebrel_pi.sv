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
  input  logic [27:0]     kp_negated,
  input  logic [29:0]     kp_triple_negated,
  input  logic [26:0]     ki_gain,
  input  logic [28:0]     ki_triple,
  input  logic [3:0][5:0] low_select,
  input  logic [3:0][3:0] high_select,
  input  logic [3:0][1:0] negative,
  input  logic [3:0][5:0] integral_low_select,
  input  logic [3:0][3:0] integral_high_select,
  input  logic [3:0][1:0] integral_negative,
  input  logic [7:0]      fine_per_coarse,
  input  logic            step_up,
  input  logic            step_down,
  output logic [17:0]     x,
  output logic [7:0][5:0] fraction_copies,
  output logic [1:0][11:0] sigma_delta_fractions
);

  localparam logic [17:0] TOP      = 18'(63 << 12);
  localparam logic [26:0] TOP_WIDE = 27'(63) << 21;
  localparam logic [37:0] HALF     = 38'(1 << 8);

  logic [26:0]      integrator;
  logic [37:0]      band_row;
  logic [7:0][37:0] kp_rows;
  logic [7:0][37:0] ki_rows;
  logic [37:0]      ki_constant;
  logic [1:0][37:0] ki_words;
  logic [37:0]      ki_sum;
  logic [37:0]      ki_carry;
  logic [1:0][37:0] first_sum;
  logic [1:0][37:0] integrator_words;
  logic             integrator_below;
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

  // Move the integrator by FINE_PER_COARSE against a coarse step. x follows a cycle later, together with the
  // coarse code.
  always_comb
    if (step_down)
      band_row = 38'(fine_per_coarse) << 19;
    else if (step_up)
      band_row = -(38'(fine_per_coarse) << 19);
    else
      band_row = '0;

  // Pick the weighted multiple of a gain that a digit selects: 1, 2 or 4 times the gain, or 3, 6 or 12 times
  function automatic logic [37:0] low_multiple(input logic [5:0] low, input logic [37:0] gain,
                                               input logic [37:0] triple);
    return ({38{low[0]}} & gain) | ({38{low[1]}} & (gain << 1)) | ({38{low[2]}} & (gain << 2)) |
           ({38{low[3]}} & triple) | ({38{low[4]}} & (triple << 1)) | ({38{low[5]}} & (triple << 2));
  endfunction

  // Pick 8, 16, 32 or 64 times the gain for a high digit
  function automatic logic [37:0] high_multiple(input logic [3:0] high, input logic [37:0] gain);
    return ({38{high[0]}} & (gain << 3)) | ({38{high[1]}} & (gain << 4)) | ({38{high[2]}} & (gain << 5)) |
           ({38{high[3]}} & (gain << 6));
  endfunction

  // Two radix-8 digits of each channel's odd error s (2 m + 1), so that neither x nor the integrator waits for
  // the combined error. The capture has already chosen which weighted multiple each digit takes. The
  // proportional rows take a negative digit from the negated gains, so its sum needs no correction word. The
  // integral rows invert a negative digit and count the +1s that complete it.
  for (genvar i = 0; i < 4; i++) begin : channel
    assign kp_rows[2*i] = negative[i][0] ?
                          low_multiple(low_select[i], 38'($signed(kp_negated)), 38'($signed(kp_triple_negated))) :
                          low_multiple(low_select[i], 38'(kp_gain), 38'(kp_triple));
    assign kp_rows[2*i+1] = negative[i][1] ? high_multiple(high_select[i], 38'($signed(kp_negated))) :
                            high_multiple(high_select[i], 38'(kp_gain));
    assign ki_rows[2*i]   = {38{integral_negative[i][0]}} ^
                            low_multiple(integral_low_select[i], 38'(ki_gain), 38'(ki_triple));
    assign ki_rows[2*i+1] = {38{integral_negative[i][1]}} ^ high_multiple(integral_high_select[i], 38'(ki_gain));
  end

  assign ki_constant = 38'($countones(integral_negative));

  // Add nine words in carry-save form: eight digit rows and a base
  function automatic logic [1:0][37:0] nine(input logic [7:0][37:0] rows, input logic [37:0] base);
    logic [1:0][37:0] first, second, third, fourth, fifth, sixth;
    first  = compress(rows[0], rows[1], rows[2]);
    second = compress(rows[3], rows[4], rows[5]);
    third  = compress(rows[6], rows[7], base);
    fourth = compress(first[0], first[1], second[0]);
    fifth  = compress(second[1], third[0], third[1]);
    sixth  = compress(fourth[0], fourth[1], fifth[0]);
    return compress(sixth[0], sixth[1], fifth[1]);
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

  // Tell whether the total of a sum and a carry word is above a limit, by a second adder beside the first, so
  // that the clamp waits for no compare
  function automatic logic above(input logic [37:0] sum_word, input logic [37:0] carry_word,
                                 input logic [37:0] limit);
    logic [1:0][37:0] beyond;
    beyond = compress(sum_word, carry_word, ~limit);
    return !1'(add(beyond[0], beyond[1]) >> 37);
  endfunction

  // Tell whether the total of a sum and a carry word is below a limit
  function automatic logic below(input logic [37:0] sum_word, input logic [37:0] carry_word,
                                 input logic [37:0] limit);
    logic [1:0][37:0] beyond;
    beyond = compress(sum_word, carry_word, -limit);
    return 1'(add(beyond[0], beyond[1]) >> 37);
  endfunction

  // Tell whether the total is above a limit or below zero
  function automatic logic [1:0] bounds(input logic [37:0] sum_word, input logic [37:0] carry_word,
                                        input logic [37:0] limit);
    return {above(sum_word, carry_word, limit), 1'(add(sum_word, carry_word) >> 37)};
  endfunction

  // Register the integral rows in carry-save form, so that the integrator takes each error one cycle later than
  // x does. That costs the loop a small fraction of a degree, because the integral path carries only a few
  // percent of the gain at the crossover, and it leaves the integrator's update out of x's cycle.
  assign ki_words = nine(ki_rows, ki_constant);

  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      ki_sum   <= '0;
      ki_carry <= '0;
    end else if (load || !run) begin
      ki_sum   <= '0;
      ki_carry <= '0;
    end else begin
      ki_sum   <= ki_words[0];
      ki_carry <= ki_words[1];
    end

  // Integrator: exact in 2^-21 of a code, held half an LSB of x high so that x needs no rounding word, and
  // clamped to 0 and 63.0 as it is written
  assign first_sum        = compress(38'(integrator), band_row, ki_sum);
  assign integrator_words = compress(first_sum[0], first_sum[1], ki_carry);
  assign integrator_below = below(integrator_words[0], integrator_words[1], HALF);
  assign integrator_above = above(integrator_words[0], integrator_words[1], 38'(TOP_WIDE) + HALF);
  assign integrator_value = 27'(add(integrator_words[0], integrator_words[1]));
  assign integrator_next  = integrator_below ? 27'(HALF) : integrator_above ? TOP_WIDE + 27'(HALF) :
                            integrator_value;

  // Output: the integrator before this cycle's error plus the proportional term, rounded half up at 2^-12,
  // which is half away from zero for every x that is not clamped, and clamped to 0 and 63.0
  assign {x_carry, x_sum} = nine(kp_rows, 38'(integrator));
  assign {x_above, x_negative} = bounds(x_sum, x_carry, 38'({TOP, 9'h1FF}));
  assign x_value = 18'(add(x_sum, x_carry) >> 9);
  assign x_next  = x_negative ? '0 : x_above ? TOP : x_value;

  assign preset_wide = widen(PRESET_FINE);
  assign load_wide   = widen(load_fine);

  // Update the integrator and the output together. The attribute keeps x apart from its copies below.
  (* keep *)
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      integrator <= preset_wide + 27'(HALF);
      x          <= preset_wide[26:9];
    end else if (load) begin
      integrator <= load_wide + 27'(HALF);
      x          <= load_wide[26:9];
    end else if (run) begin
      integrator <= integrator_next;
      x          <= x_next;
    end

  // Keep a copy of x's top six fraction bits for each group of eight fine units, so that each falling-edge carry
  // decision drives eight units. The attribute stops synthesis from merging the copies.
  // Keep two more copies of the fraction for the sigma-delta, one for its total and one for its quotient, whose
  // rows take tens of gates from each bit
  for (genvar c = 0; c < 2; c++) begin : accounting
    (* keep *)
    always_ff @(posedge clk_fb or negedge rst_n)
      if (!rst_n)
        sigma_delta_fractions[c] <= preset_wide[20:9];
      else if (load)
        sigma_delta_fractions[c] <= load_wide[20:9];
      else if (run)
        sigma_delta_fractions[c] <= x_next[11:0];
  end

  for (genvar g = 0; g < 8; g++) begin : group
    (* keep *)
    always_ff @(posedge clk_fb or negedge rst_n)
      if (!rst_n)
        fraction_copies[g] <= preset_wide[20:15];
      else if (load)
        fraction_copies[g] <= load_wide[20:15];
      else if (run)
        fraction_copies[g] <= x_next[11:6];
  end

endmodule
