// Feedback clock domain
module zebrel_fb #(
  parameter int          BOOST_SHIFT          = 1,
  parameter int          BOOST_INTEGRAL_SHIFT = 2,
  parameter int          BOOST_LOG2           = 6,
  parameter logic [5:0]  PRESET_COARSE = 6'd32,
  parameter logic [15:0] PRESET_FINE   = 16'h8000
) (
  input  logic            clk_fb,
  input  logic            rst_n,
  input  logic [3:0]      divide,
  input  logic [3:0]      bb,
  input  logic [3:0]      toggle,
  input  logic [3:0][7:0] tdc,
  input  logic            apply,
  input  logic [7:0]      weights,
  input  logic [11:0]     kp_mantissa,
  input  logic [4:0]      kp_shift,
  input  logic [11:0]     ki_mantissa,
  input  logic [4:0]      ki_shift,
  input  logic [3:0]      lock_threshold,
  input  logic [3:0]      lock_window,
  input  logic [7:0]      fine_per_coarse,
  input  logic            run,
  input  logic            track,
  input  logic            load,
  input  logic [5:0]      load_coarse,
  input  logic [15:0]     load_fine,
  input  logic            clear,
  output logic [62:0]     coarse_en,
  output logic [62:0]     coarse_enb,
  output logic [62:0]     fine_en,
  output logic [62:0]     fine_enb,
  output logic [5:0]      coarse_code,
  output logic [5:0]      fine_code,
  output logic [8:0]      combined,
  output logic            locked,
  output logic            lol,
  output logic            first_locked,
  output logic [3:0]      stopped
);

  logic [7:0]      weight_code;
  logic [26:0]     kp_gain;
  logic [28:0]     kp_triple;
  logic [27:0]     kp_negated;
  logic [29:0]     kp_triple_negated;
  logic [26:0]     ki_gain;
  logic [28:0]     ki_triple;
  logic [3:0]      threshold;
  logic [3:0]      window;
  logic [7:0]      per_coarse;
  logic            measuring;
  logic            probing;
  logic            settled;
  logic            running;
  logic            tracking;
  logic            load_now;
  logic            clear_now;
  logic [3:0][2:0] magnitude;
  logic [3:0][7:0] weighted;
  logic [3:0][5:0] low_select;
  logic [3:0][3:0] high_select;
  logic [3:0][1:0] negative;
  logic [3:0][5:0] integral_low_select;
  logic [3:0][3:0] integral_high_select;
  logic [3:0][1:0] integral_negative;
  logic [17:0]     x;
  logic            step_up;
  logic            step_down;
  logic            step_up_held;
  logic            step_down_held;
  logic            changed;
  logic [BOOST_LOG2:0] boost_timer;
  logic            boost;
  logic [26:0]     kp_used;
  logic [28:0]     kp_triple_used;
  logic [27:0]     kp_negated_used;
  logic [29:0]     kp_triple_negated_used;
  logic [26:0]     ki_used;
  logic [28:0]     ki_triple_used;
  logic            blocked;
  logic            carry_fall;
  logic            carry_rise;
  logic [7:0][5:0] fraction_copies;
  logic [1:0][11:0] sigma_delta_fractions;
  logic [23:0]     fall_threshold;
  logic [7:0][23:0] fall_threshold_copies;

  // Align a gain's mantissa, the register's mantissa times the 1.7 gain scale, to 2^-21 of a fine code per
  // quarter of error. This is exact for shifts of 0 to 12. Shifts of 13 to 15 drop up to three low bits of the
  // scaled mantissa, which leaves them the 1/16 resolution of the scale.
  function automatic logic [26:0] align(input logic [11:0] mantissa, input logic [4:0] shift);
    return (shift > 5'd12) ? 27'(mantissa >> (shift - 5'd12)) : 27'(mantissa) << (5'd12 - shift);
  endfunction

  // Keep three times the aligned gain for the radix-8 digits of the error
  function automatic logic [28:0] triple(input logic [11:0] mantissa, input logic [4:0] shift);
    return 29'(align(mantissa, shift)) * 29'd3;
  endfunction

  // Copy the configuration on apply, with the proportional gains also negated for the filter's negative digits
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      weight_code       <= '0;
      kp_gain           <= '0;
      kp_triple         <= '0;
      kp_negated        <= '0;
      kp_triple_negated <= '0;
      ki_gain           <= '0;
      ki_triple         <= '0;
      threshold         <= '0;
      window            <= '0;
      running           <= 1'b0;
      tracking          <= 1'b0;
    end else if (apply) begin
      weight_code       <= weights;
      kp_gain           <= align(kp_mantissa, kp_shift);
      kp_triple         <= triple(kp_mantissa, kp_shift);
      kp_negated        <= -28'(align(kp_mantissa, kp_shift));
      kp_triple_negated <= -30'(triple(kp_mantissa, kp_shift));
      ki_gain           <= align(ki_mantissa, ki_shift);
      ki_triple         <= triple(ki_mantissa, ki_shift);
      threshold         <= lock_threshold;
      window            <= lock_window;
      running           <= run;
      tracking          <= track;
    end

  assign load_now  = apply && load;
  assign clear_now = apply && clear;

  // Capture, decode and weigh the detector, registered on the rising edge after the capture
  zebrel_capture capture (
    .clk_fb(clk_fb), .rst_n(rst_n), .enable(running), .bb(bb), .toggle(toggle), .tdc(tdc), .weights(weight_code),
    .magnitude(magnitude), .stopped(stopped), .weighted(weighted), .low_select(low_select),
    .high_select(high_select), .negative(negative), .integral_low_select(integral_low_select),
    .integral_high_select(integral_high_select), .integral_negative(integral_negative)
  );

  // Sum the registered channels for the status. The filter forms its own sum from each channel's digits.
  zebrel_combiner combiner (.weighted(weighted), .combined(combined));

  // Judge lock per channel. The detector is held clear while the coarse step is measured, so that locked rises only
  // after the measurement, from a fresh window.
  zebrel_lock lock (
    .clk_fb(clk_fb), .rst_n(rst_n), .magnitude(magnitude), .stopped(stopped), .weights(weight_code),
    .threshold(threshold), .window(window), .run(running), .clear(clear_now || probing),
    .locked(settled), .lol(lol)
  );

  assign locked = settled && !measuring;

  // Remember the loop's first lock since the last load or clear, which comes before the closed-loop coarse step
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n)
      first_locked <= 1'b0;
    else if (load_now || clear_now)
      first_locked <= 1'b0;
    else if (settled && running)
      first_locked <= 1'b1;

  // Filter
  zebrel_pi #(.PRESET_FINE(PRESET_FINE)) pi (
    .clk_fb(clk_fb), .rst_n(rst_n), .run(running), .load(load_now), .load_fine(load_fine),
    .kp_gain(kp_used), .kp_triple(kp_triple_used), .kp_negated(kp_negated_used),
    .kp_triple_negated(kp_triple_negated_used), .ki_gain(ki_used), .ki_triple(ki_triple_used), .low_select(low_select), .high_select(high_select),
    .negative(negative), .integral_low_select(integral_low_select), .integral_high_select(integral_high_select),
    .integral_negative(integral_negative), .fine_per_coarse(per_coarse), .step_up(step_up),
    .step_down(step_down), .x(x), .fraction_copies(fraction_copies),
    .sigma_delta_fractions(sigma_delta_fractions)
  );

  assign fine_code = x[17:12];

  // Track the band, blocked by any stopped channel that has a weight
  always_comb begin
    blocked = 1'b0;
    for (int i = 0; i < 4; i++)
      blocked |= stopped[i] && weight_code[2*i +: 2] != 2'd0;
  end

  zebrel_track band (
    .clk_fb(clk_fb), .rst_n(rst_n), .enable(running), .trusted(tracking), .restart(load_now || clear_now),
    .apply(apply), .blocked(blocked), .settled(settled), .register_step(fine_per_coarse), .x(x),
    .coarse(coarse_code), .fine_per_coarse(per_coarse), .measuring(measuring), .probing(probing),
    .step_up(step_up), .step_down(step_down), .changed(changed)
  );

  // Double Kp and quadruple Ki for 64 cycles after each tracked band change, so that the step that the
  // FINE_PER_COARSE estimate leaves is pulled in at twice the bandwidth with the same damping. Four and sixteen
  // times lost lock at ff in the model.
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n)
      boost_timer <= '0;
    else if (load_now || clear_now)
      boost_timer <= '0;
    else if (changed)
      boost_timer <= (BOOST_LOG2+1)'(1 << BOOST_LOG2);
    else if (boost_timer != '0)
      boost_timer <= boost_timer - 1'b1;

  assign boost = boost_timer != '0;

  // Register the gains in use, so that the boost adds no logic to the filter's paths
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      kp_used                <= '0;
      kp_triple_used         <= '0;
      kp_negated_used        <= '0;
      kp_triple_negated_used <= '0;
      ki_used                <= '0;
      ki_triple_used         <= '0;
    end else begin
      kp_used                <= boost ? kp_gain << BOOST_SHIFT : kp_gain;
      kp_triple_used         <= boost ? kp_triple << BOOST_SHIFT : kp_triple;
      kp_negated_used        <= boost ? kp_negated << BOOST_SHIFT : kp_negated;
      kp_triple_negated_used <= boost ? kp_triple_negated << BOOST_SHIFT : kp_triple_negated;
      ki_used                <= boost ? ki_gain << BOOST_INTEGRAL_SHIFT : ki_gain;
      ki_triple_used         <= boost ? ki_triple << BOOST_INTEGRAL_SHIFT : ki_triple;
    end

  // Step the coarse code one cycle after the decision, on the edge where x takes the step from the integrator. A
  // load on the edge between drops the step.
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      step_up_held   <= 1'b0;
      step_down_held <= 1'b0;
    end else begin
      step_up_held   <= step_up && !load_now;
      step_down_held <= step_down && !load_now;
    end

  zebrel_coarse #(.PRESET_COARSE(PRESET_COARSE)) coarse (
    .clk_fb(clk_fb), .rst_n(rst_n), .load(load_now), .load_code(load_coarse), .step_up(step_up_held),
    .step_down(step_down_held), .code(coarse_code), .coarse_en(coarse_en), .coarse_enb(coarse_enb)
  );

  // Dither and decode the fine code
  zebrel_sigma_delta sigma_delta (
    .clk_fb(clk_fb), .rst_n(rst_n), .divide(divide), .whole(fine_code),
    .total_fraction(sigma_delta_fractions[0]), .quotient_fraction(sigma_delta_fractions[1]),
    .carry_fall(carry_fall), .carry_rise(carry_rise),
    .fall_threshold(fall_threshold), .fall_threshold_copies(fall_threshold_copies)
  );

  zebrel_fine_decoder #(.PRESET_CODE(PRESET_FINE[15:10])) fine_decoder (
    .clk_fb(clk_fb), .rst_n(rst_n), .whole(fine_code), .fraction(x[11:6]), .fraction_copies(fraction_copies),
    .fall_threshold(fall_threshold), .fall_threshold_copies(fall_threshold_copies), .carry_rise(carry_rise),
    .carry_fall(carry_fall), .fine_en(fine_en), .fine_enb(fine_enb)
  );

endmodule
