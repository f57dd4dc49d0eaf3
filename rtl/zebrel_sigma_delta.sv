// Dual-edge sigma-delta weighted by phase length
module zebrel_sigma_delta (
  input  logic        clk_fb,
  input  logic        rst_n,
  input  logic [3:0]  divide,
  input  logic [17:0] x,
  output logic        carry_fall,
  output logic        carry_rise
);

  localparam logic [6:0] STEPS = 7'd64;

  logic [9:0]       reciprocal;
  logic [14:0]      scaled;
  logic             changed;
  logic [3:0]       high;
  logic [3:0]       low;
  logic [3:0]       high_held;
  logic [3:0]       low_held;
  logic [4:0]       cycles;
  logic [9:0]       high_steps;
  logic [7:0][2:0]  scaled_digits;
  logic [27:0]      digit_correction;
  logic [27:0]      low_offset;
  logic [27:0]      high_offset;
  logic [27:0]      both_offset;
  logic             top;
  logic [11:0]      fraction;
  logic [15:0]      residue;
  logic [27:0]      quotient_sum;
  logic [27:0]      quotient_offset;
  logic [7:0]       threshold_above;
  logic [7:0]       threshold_digit;
  logic [7:0]       threshold_low;
  logic             never;
  logic [5:0]       threshold;
  logic [17:0]      total;
  logic [17:0]      sum_rise;
  logic [15:0]      after_rise;
  logic [7:0][27:0] fraction_rows;
  logic [27:0]      product;
  logic [11:0]      total_steps;
  logic [10:0]      credit;
  logic [12:0]      next_threshold;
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

  // Recode a constant multiplier into radix-4 digits {negative, double, single}
  function automatic logic [7:0][2:0] recode(input logic [14:0] value);
    logic [16:0]      bits;
    logic [2:0]       group;
    logic [23:0]      result;
    bits = {2'b00, value} << 1;
    for (int j = 0; j < 8; j++) begin
      group = 3'(bits >> (2 * j));
      result[3*j +: 3] = {group[2] && !(group[1] && group[0]),
                          (group[2] && !group[1] && !group[0]) || (!group[2] && group[1] && group[0]),
                          group[1] ^ group[0]};
    end
    return result;
  endfunction

  // Count the +1s that complete the negative digits
  function automatic logic [27:0] corrections(input logic [7:0][2:0] digits);
    logic [27:0] flat;
    flat = 28'(digits);
    corrections = '0;
    for (int j = 0; j < 8; j++)
      corrections = corrections + ((flat >> (3 * j + 2)) & 28'd1);
  endfunction

  // Derive the constants of the phase table without flops. divide changes only across a restart, so its paths
  // into this domain are not timed, and the residue starts again from zero when the table changes.
  assign cycles           = 5'(high) + 5'(low);
  assign reciprocal = invert(low);
  assign scaled     = 15'(cycles) * 15'(reciprocal);
  assign high_steps       = credit_of(high, low);
  assign scaled_digits    = recode(scaled);
  assign digit_correction = corrections(scaled_digits);
  assign low_offset       = -(28'(low) * 28'(reciprocal) << 12);
  assign high_offset      = -(28'(high) * 28'(reciprocal) << 12);
  assign both_offset      = -(28'(cycles) * 28'(reciprocal) << 12);
  assign changed          = high != high_held || low != low_held;

  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      high_held <= 4'd6;
      low_held  <= 4'd6;
    end else begin
      high_held <= high;
      low_held  <= low;
    end

  assign fraction = x[11:0];
  assign top      = x[17:12] == 6'd63;

  // Compare the fraction's top six bits with a threshold of 0 to 64, held as three octal vectors: upper digits
  // above the threshold's, the threshold's upper digit, and lower digits at or above its lower digit. Each is
  // read through an 8-way mux, so this half-cycle path needs no carry chain.
  assign carry_fall = !top && (threshold_above[fraction[11:9]] ||
                               (threshold_digit[fraction[11:9]] && threshold_low[fraction[8:6]]));

  // Account a whole cycle, each carry weighted by the DCO cycles of the phase that it fills
  assign total      = {2'd0, residue} + 18'(cycles) * 18'(fraction);
  assign sum_rise   = carry_fall ? total - {2'd0, low, 12'd0} : total;
  assign carry_rise = !top && sum_rise >= {2'd0, high, 12'd0};
  assign after_rise = 16'(carry_rise ? sum_rise - {2'd0, high, 12'd0} : sum_rise);

  // Form total x floor(1023 / low) exactly from the last cycle's product, less its carries, and the fraction
  // times the constant cycles x floor(1023 / low) in radix-4 digit rows
  for (genvar j = 0; j < 8; j++) begin : digits
    logic [12:0] chosen;
    assign chosen           = scaled_digits[j][1] ? {fraction, 1'b0} : scaled_digits[j][0] ? {1'b0, fraction} : 13'd0;
    assign fraction_rows[j] = {28{scaled_digits[j][2]}} ^ (28'(chosen) << (2 * j));
  end

  always_comb begin
    product = quotient_sum + quotient_offset + digit_correction;
    for (int j = 0; j < 8; j++)
      product = product + fraction_rows[j];
  end

  // Set the next threshold so that the falling edge carries when the next fraction reaches 4096 - residue / low,
  // in steps of 64. Each carry raises it by a fixed credit, 64 for a falling-edge carry and ceil(64 high / low)
  // for a rising-edge carry, and the quotient total / (64 low) lowers it.
  assign total_steps    = 12'(product >> 16);
  assign credit         = (carry_fall ? 11'(STEPS) : 11'd0) + (carry_rise ? 11'(high_steps) : 11'd0);
  assign next_threshold = 13'(STEPS) + 13'(credit) - 13'(total_steps);

  // Carry the product less 4096 x floor(1023 / low) for each DCO cycle that the carries took
  always_comb
    case ({carry_fall, carry_rise})
      2'b00:   next_offset = '0;
      2'b10:   next_offset = low_offset;
      2'b01:   next_offset = high_offset;
      default: next_offset = both_offset;
    endcase

  // Clip the threshold to 0 to 64, 64 meaning no carry
  assign never     = !next_threshold[12] && |next_threshold[11:6];
  assign threshold = next_threshold[12] ? 6'd0 : next_threshold[5:0];

  // Keep the residue, which stays below the longer phase times 4096 plus a few hundred LSB, and start again
  // from zero when the phase table changes
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      residue         <= '0;
      quotient_sum    <= '0;
      quotient_offset <= '0;
      threshold_above <= '0;
      threshold_digit <= '0;
      threshold_low   <= '1;
    end else if (changed) begin
      residue         <= '0;
      quotient_sum    <= '0;
      quotient_offset <= '0;
      threshold_above <= '0;
      threshold_digit <= '0;
      threshold_low   <= '1;
    end else begin
      residue         <= after_rise;
      quotient_sum    <= product;
      quotient_offset <= next_offset;
      threshold_above <= never ? 8'd0 : 8'hFE << threshold[5:3];
      threshold_digit <= never ? 8'd0 : 8'd1 << threshold[5:3];
      threshold_low   <= 8'hFF << threshold[2:0];
    end

endmodule
