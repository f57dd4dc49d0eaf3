// Dual-edge sigma-delta weighted by phase length
module zebrel_sigma_delta (
  input  logic             clk_fb,
  input  logic             rst_n,
  input  logic [3:0]       divide,
  input  logic [5:0]       whole,
  input  logic [11:0]      total_fraction,
  input  logic [11:0]      quotient_fraction,
  input  logic             carry_fall,
  output logic             carry_rise,
  output logic [23:0]      fall_threshold,
  output logic [7:0][23:0] fall_threshold_copies
);

  localparam logic [6:0]  STEPS = 7'd64;
  localparam logic [23:0] NEVER = {8'h00, 8'h00, 8'hFF};

  logic [9:0]       reciprocal;
  logic [11:0]      scaled;
  logic             changed;
  logic [3:0]       high;
  logic [3:0]       low;
  logic [3:0]       high_held;
  logic [3:0]       low_held;
  logic [4:0]       cycles;
  logic [9:0]       high_steps;
  logic [6:0][2:0]  scaled_digits;
  logic [27:0]      correction;
  logic [27:0]      low_offset;
  logic [27:0]      high_offset;
  logic [27:0]      both_offset;
  logic             top;
  logic [15:0]      residue;
  logic [27:0]      quotient_sum;
  logic [27:0]      quotient_offset;
  logic [1:0][27:0] total_words;
  logic [17:0]      total;
  logic [5:0]       taken;
  logic [15:0]      after_rise;
  logic [6:0][27:0] fraction_rows;
  logic [1:0][27:0] product_words;
  logic [27:0]      product;
  logic [1:0][27:0] reach_words;
  logic [2:0]       below;
  logic [8:0]       under;
  logic [23:0]      next_vectors;
  logic [27:0]      next_offset;

  zebrel_phase_table phases (.divide(divide), .high(high), .low(low));

  // Take floor(1023 / low) in 10 fractional bits, so that the quotients below never exceed the true ones
  function automatic logic [9:0] invert(input logic [3:0] value);
    invert = '0;
    for (int k = 1; k < 16; k++)
      if (value == 4'(k))
        invert = 10'(1023 / k);
  endfunction

  // Take ceil(64 high / low), the threshold credit of a rising-edge carry
  function automatic logic [9:0] credit_of(input logic [3:0] rise, input logic [3:0] fall);
    credit_of = '0;
    for (int k = 1; k < 16; k++)
      if (fall == 4'(k))
        credit_of = 10'((64 * int'(rise) + k - 1) / k);
  endfunction

  // Recode a constant multiplier below 4096 into radix-4 digits {negative, double, single}
  function automatic logic [6:0][2:0] recode(input logic [11:0] value);
    logic [13:0]      bits;
    logic [2:0]       group;
    logic [20:0]      result;
    bits = {1'b0, value, 1'b0};
    for (int j = 0; j < 7; j++) begin
      group = 3'(bits >> (2 * j));
      result[3*j +: 3] = {group[2] && !(group[1] && group[0]),
                          (group[2] && !group[1] && !group[0]) || (!group[2] && group[1] && group[0]),
                          group[1] ^ group[0]};
    end
    return result;
  endfunction

  // Count the +1s that complete the negative digits
  function automatic logic [27:0] corrections(input logic [6:0][2:0] digits);
    logic [20:0] flat;
    flat = 21'(digits);
    corrections = '0;
    for (int j = 0; j < 7; j++)
      corrections = corrections + 28'(flat[3 * j + 2]);
  endfunction

  // Add three words in carry-save form
  function automatic logic [1:0][27:0] compress(input logic [27:0] first_word, input logic [27:0] second_word,
                                                input logic [27:0] third_word);
    return {((first_word & second_word) | (third_word & (first_word ^ second_word))) << 1,
            first_word ^ second_word ^ third_word};
  endfunction

  // Derive the constants of the phase table without flops. divide changes only across a restart, so its paths
  // into this domain are not timed, and the residue starts again from zero when the table changes. Every row
  // of the table has a low phase of 5 or 6, so cycles x floor(1023 / low) stays below 4096.
  assign cycles        = 5'(high) + 5'(low);
  assign reciprocal    = invert(low);
  assign scaled        = 12'(15'(cycles) * 15'(reciprocal));
  assign high_steps    = credit_of(high, low);
  assign scaled_digits = recode(scaled);

  // Carry the +1s of the negative digits in the offset's low 12 bits, which the carries leave clear
  assign correction  = corrections(scaled_digits);
  assign low_offset  = -(28'(low) * 28'(reciprocal) << 12) | correction;
  assign high_offset = -(28'(high) * 28'(reciprocal) << 12) | correction;
  assign both_offset = -(28'(cycles) * 28'(reciprocal) << 12) | correction;

  assign changed = high != high_held || low != low_held;

  // Hold a phase table that no divide gives in reset, so that the first edge loads the offset's correction
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      high_held <= 4'd0;
      low_held  <= 4'd0;
    end else begin
      high_held <= high;
      low_held  <= low;
    end

  assign top = whole == 6'd63;

  // Form the residue plus cycles x fraction in carry-save form, every row of the table having 15 cycles or fewer
  function automatic logic [1:0][27:0] accrue(input logic [15:0] held, input logic [3:0] count,
                                              input logic [11:0] value);
    logic [3:0][27:0] rows;
    logic [1:0][27:0] first, second;
    for (int i = 0; i < 4; i++)
      rows[i] = count[i] ? 28'(value) << i : 28'd0;
    first  = compress(rows[0], rows[1], rows[2]);
    second = compress(first[0], first[1], rows[3]);
    return compress(second[0], second[1], 28'(held));
  endfunction

  // Tell whether a carry-save total reaches a whole number of DCO cycles, by an adder of its own beside the
  // total's
  function automatic logic reaches(input logic [1:0][27:0] words, input logic [3:0] count);
    logic [1:0][27:0] beyond;
    beyond = compress(words[0], words[1], -(28'(count) << 12));
    return !1'((beyond[0] + beyond[1]) >> 27);
  endfunction

  // Account a whole cycle, each carry weighted by the DCO cycles of the phase that it fills. The carries take
  // whole DCO cycles, so only the top six bits of the total are reduced.
  assign total_words = accrue(residue, cycles[3:0], total_fraction);
  assign total       = 18'(total_words[0] + total_words[1]);
  assign carry_rise  = !top && (carry_fall ? reaches(total_words, cycles[3:0]) : reaches(total_words, high));
  assign taken       = (carry_fall ? 6'(low) : 6'd0) + (carry_rise ? 6'(high) : 6'd0);
  assign after_rise  = 16'({total[17:12] - taken, total[11:0]});

  // Form total x floor(1023 / low) exactly from the last cycle's product, less its carries, and the fraction
  // times the constant cycles x floor(1023 / low) in radix-4 digit rows
  for (genvar j = 0; j < 7; j++) begin : digits
    logic [12:0] chosen;
    assign chosen           = scaled_digits[j][1] ? {quotient_fraction, 1'b0} :
                              scaled_digits[j][0] ? {1'b0, quotient_fraction} : 13'd0;
    assign fraction_rows[j] = {28{scaled_digits[j][2]}} ^ (28'(chosen) << (2 * j));
  end

  // Add the last product, its offset and the seven rows in carry-save form
  function automatic logic [1:0][27:0] nine(input logic [27:0] sum, input logic [27:0] offset,
                                            input logic [6:0][27:0] rows);
    logic [1:0][27:0] first, second, third, fourth, fifth, sixth;
    first  = compress(sum, offset, rows[0]);
    second = compress(rows[1], rows[2], rows[3]);
    third  = compress(rows[4], rows[5], rows[6]);
    fourth = compress(first[0], first[1], second[0]);
    fifth  = compress(second[1], third[0], third[1]);
    sixth  = compress(fourth[0], fourth[1], fifth[0]);
    return compress(sixth[0], sixth[1], fifth[1]);
  endfunction

  assign product_words = nine(quotient_sum, quotient_offset, fraction_rows);

  assign product = product_words[0] + product_words[1];

  // Set the next threshold so that the falling edge carries when the next fraction reaches 4096 - residue / low,
  // in steps of 64. Each carry raises it by a fixed credit, 64 for a falling-edge carry and ceil(64 high / low)
  // for a rising-edge carry, and the quotient total / (64 low) lowers it. The credits enter the quotient's sum
  // in its last carry-save level, beside the adder for the product, so no subtraction follows an adder. The
  // sum's bits from 2^16 up, inverted, are the threshold less one, and below keeps their lowest three.
  function automatic logic [27:0] credit_for(input logic fall, input logic rise, input logic [9:0] steps,
                                             input logic [27:0] boost);
    case ({fall, rise})
      2'b00:   return boost - (28'(STEPS) << 16);
      2'b10:   return boost - (28'(2 * STEPS) << 16);
      2'b01:   return boost - ((28'(STEPS) + 28'(steps)) << 16);
      default: return boost - ((28'(2 * STEPS) + 28'(steps)) << 16);
    endcase
  endfunction

  assign reach_words = compress(product_words[0], product_words[1],
                                credit_for(carry_fall, carry_rise, high_steps, '0));
  assign below       = ~3'((reach_words[0] + reach_words[1]) >> 16);

  // Test the threshold against each octal boundary with an adder of its own, so that the vectors need no decode
  // after the sum. The threshold less one is under 8 d when the sum plus 8 d x 2^16 is not negative.
  for (genvar d = 0; d <= 8; d++) begin : boundary
    logic [1:0][27:0] words;
    assign words    = compress(product_words[0], product_words[1],
                               credit_for(carry_fall, carry_rise, high_steps, 28'(8 * d) << 16));
    assign under[d] = !1'((words[0] + words[1]) >> 27);
  end

  // Carry the product less 4096 x floor(1023 / low) for each DCO cycle that the carries took
  always_comb
    case ({carry_fall, carry_rise})
      2'b00:   next_offset = correction;
      2'b10:   next_offset = low_offset;
      2'b01:   next_offset = high_offset;
      default: next_offset = both_offset;
    endcase

  // Hold the falling edge's threshold on the fraction's top six bits as three octal vectors: upper digits above
  // the threshold's, the threshold's upper digit, and lower digits at or above its lower digit. A threshold of 0
  // or less carries at every upper digit, and one of 64 or more at none. The fine decoder compares the fraction
  // with them and returns carry_fall.
  assign next_vectors = {under[7:0], under[8:1] & ~under[7:0], 8'hFE << below};

  // Keep the residue, which stays below the longer phase times 4096 plus a few hundred LSB, and start again
  // from zero when the phase table changes
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      residue         <= '0;
      quotient_sum    <= '0;
      quotient_offset <= '0;
    end else if (changed) begin
      residue         <= '0;
      quotient_sum    <= '0;
      quotient_offset <= correction;
    end else begin
      residue         <= after_rise;
      quotient_sum    <= product;
      quotient_offset <= next_offset;
    end

  // Keep the vectors once for the accounting and once for each group of eight fine units. The attribute stops
  // synthesis from merging the copies.
  (* keep *)
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n)
      fall_threshold <= NEVER;
    else
      fall_threshold <= changed ? NEVER : next_vectors;

  for (genvar g = 0; g < 8; g++) begin : group
    (* keep *)
    always_ff @(posedge clk_fb or negedge rst_n)
      if (!rst_n)
        fall_threshold_copies[g] <= NEVER;
      else
        fall_threshold_copies[g] <= changed ? NEVER : next_vectors;
  end

endmodule
