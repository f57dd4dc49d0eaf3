// PI filter testbench
`timescale 1ns/1ps
module tb_pi;
  `include "checks.svh"

  localparam int     TOP      = 63 * 4096;
  localparam longint TOP_WIDE = longint'(63) << 21;
  localparam longint HALF     = 256;

  logic            clk_fb = 1'b0;
  logic            rst_n;
  logic            run = 1'b0;
  logic            load = 1'b0;
  logic [15:0]     load_fine = 16'h8000;
  logic [26:0]     kp_gain;
  logic [28:0]     kp_triple;
  logic [27:0]     kp_negated;
  logic [29:0]     kp_triple_negated;
  logic [26:0]     ki_gain;
  logic [28:0]     ki_triple;
  logic [3:0][5:0] low_select = '0;
  logic [3:0][3:0] high_select = '0;
  logic [3:0][1:0] negative = '0;
  logic [7:0]      fine_per_coarse = 8'd120;
  logic            step_up = 1'b0;
  logic            step_down = 1'b0;
  logic [17:0]     x;
  logic [7:0][5:0] fraction_copies;
  logic [1:0][11:0] sigma_delta_fractions;

  int kp_mantissa;
  int kp_shift;
  int ki_mantissa;
  int ki_shift;

  zebrel_pi #(.PRESET_FINE(16'h8000)) dut (
    .clk_fb(clk_fb), .rst_n(rst_n), .run(run), .load(load), .load_fine(load_fine), .kp_gain(kp_gain),
    .kp_triple(kp_triple), .kp_negated(kp_negated), .kp_triple_negated(kp_triple_negated), .ki_gain(ki_gain),
    .ki_triple(ki_triple), .low_select(low_select), .high_select(high_select), .negative(negative),
    .integral_low_select(low_select), .integral_high_select(high_select), .integral_negative(negative),
    .fine_per_coarse(fine_per_coarse), .step_up(step_up), .step_down(step_down), .x(x),
    .fraction_copies(fraction_copies), .sigma_delta_fractions(sigma_delta_fractions)
  );

  always #8 clk_fb = ~clk_fb;

  // Align a gain to 2^-21 per quarter of error as zebrel_fb does on apply, with a gain scale of 1.0 at 128
  function automatic longint aligned(input int mantissa, input int shift);
    return (shift > 12) ? longint'(mantissa >> (shift - 12)) : longint'(mantissa) << (12 - shift);
  endfunction

  task automatic set_gains(input int kp_m, input int kp_s, input int ki_m, input int ki_s);
    kp_mantissa = kp_m;
    kp_shift = kp_s;
    ki_mantissa = ki_m;
    ki_shift = ki_s;
    kp_gain = 27'(aligned(kp_m, kp_s));
    kp_triple = 29'(3 * aligned(kp_m, kp_s));
    kp_negated = 28'(-aligned(kp_m, kp_s));
    kp_triple_negated = 30'(-3 * aligned(kp_m, kp_s));
    ki_gain = 27'(aligned(ki_m, ki_s));
    ki_triple = 29'(3 * aligned(ki_m, ki_s));
  endtask

  // Weight each code as the register map defines it
  function automatic int weight(input logic [1:0] code);
    case (code)
      2'd0:    return 0;
      2'd1:    return 1;
      2'd2:    return 2;
      default: return 4;
    endcase
  endfunction

  // Reference: integrator exact in units of 2^-21, x = integrator + Kp e rounded half up to 2^-12, both clamped
  // to 0 and 63.0. The integrator takes each error one cycle after x, and a coarse step one cycle before it. The
  // filter holds its integrator half an LSB of x high.
  longint reference_integrator;
  longint reference_pending = 0;
  int     reference_x;
  int     top_misses = 0;
  int     copy_misses = 0;

  function automatic longint integral();
    return longint'(dut.integrator) - HALF;
  endfunction

  function automatic longint clamp_wide(input longint value);
    return (value < 0) ? 0 : (value > TOP_WIDE) ? TOP_WIDE : value;
  endfunction

  function automatic int clamp(input longint value);
    return (value < 0) ? 0 : (value > TOP) ? TOP : int'(value);
  endfunction

  // Present odd channel errors as the capture registers them, the radix-8 digits of s (2 m + 1) with their
  // weighted multiples, and return the combined error in quarters
  function automatic int present(input logic [7:0] codes, input logic [3:0] stops, input int n, input int w,
                                 input int s, input int e);
    int value [4];
    int quarters;
    value = '{n, w, s, e};
    quarters = 0;
    for (int i = 0; i < 4; i++) begin
      int weight_value;
      int low;
      int high;
      int shift;
      logic [4:0] bits;
      weight_value = stops[i] ? 0 : weight(codes[2*i +: 2]);
      shift = (weight_value == 4) ? 2 : (weight_value == 2) ? 1 : 0;
      bits = 5'(value[i]);
      low = 1 + 2 * int'(bits[1]) - 4 * int'(bits[2]);
      high = int'(bits[2]) + int'(bits[3]) - 2 * int'(bits[4]);
      low_select[i] = (weight_value == 0) ? 6'd0 : 6'd1 << (((low == 3 || low == -3) ? 3 : 0) + shift);
      high_select[i] = (weight_value == 0 || high == 0) ? 4'd0 : 4'd1 << (((high == 2 || high == -2) ? 1 : 0) + shift);
      negative[i] = (weight_value == 0) ? 2'd0 : {bits[4], bits[2]};
      quarters += weight_value * value[i];
    end
    return quarters;
  endfunction

  // Run one cycle with the given channels and compare with the reference
  task automatic step(input logic [7:0] codes, input logic [3:0] stops, input int n, input int w, input int s,
                      input int e, inout int misses, input int band_step = 0);
    int quarters;
    longint band;
    @(negedge clk_fb);
    quarters = present(codes, stops, n, w, s, e);
    step_down = band_step < 0;
    step_up = band_step > 0;
    band = step_down ? longint'(fine_per_coarse) << 19 : step_up ? -(longint'(fine_per_coarse) << 19) : 0;
    @(posedge clk_fb) #1;
    step_down = 1'b0;
    step_up = 1'b0;
    reference_x = clamp((reference_integrator + longint'(quarters) * aligned(kp_mantissa, kp_shift) + HALF) >>> 9);
    reference_integrator = clamp_wide(reference_integrator + band + reference_pending);
    reference_pending = run ? longint'(quarters) * aligned(ki_mantissa, ki_shift) : 0;
    if (int'(x) != reference_x || integral() != reference_integrator)
      misses++;
    if (int'(x) > TOP || integral() > TOP_WIDE)
      top_misses++;
    for (int g = 0; g < 8; g++)
      if (fraction_copies[g] != x[11:6])
        copy_misses++;
    if (sigma_delta_fractions != {2{x[11:0]}})
      copy_misses++;
  endtask

  // Hold one error on N at weight 4 for some cycles
  task automatic hold_error(input int value, input int cycles, input string label);
    int misses;
    misses = 0;
    for (int i = 0; i < cycles; i++)
      step(8'h03, 4'b0000, value, 1, 1, 1, misses);
    check(misses == 0, $sformatf("%s: %0d of %0d cycles off the reference, last x %0d against %0d", label,
                                 misses, cycles, x, reference_x));
  endtask

  // Load the codes with every channel stopped, so that the cycle after the load changes nothing
  task automatic load_code(input logic [15:0] fine);
    @(negedge clk_fb);
    load_fine = fine;
    load = 1'b1;
    void'(present(8'h00, 4'b1111, 1, 1, 1, 1));
    @(negedge clk_fb);
    load = 1'b0;
    reference_integrator = clamp_wide(longint'(fine) << 11);
    reference_pending = 0;
  endtask

  int     seed = 11;
  int     misses;
  longint start;
  int     mantissas [4] = '{23, 13, 5, 3};
  int     kp_values [3] = '{4095, 77, 1001};
  int     ki_values [3] = '{9, 4001, 255};
  int     shifts [4] = '{9, 12, 15, 7};
  int     value [4];
  logic [7:0] codes;

  int          adder_seed = 5;

  // Draw a 38-bit word, with runs of ones and zeros often enough to carry across the whole width
  function automatic logic [37:0] random_word();
    case ($urandom(adder_seed) % 4)
      0:       return '1 << ($urandom(adder_seed) % 38);
      1:       return ~('1 << ($urandom(adder_seed) % 38));
      default: return {6'($urandom(adder_seed)), 32'($urandom(adder_seed))};
    endcase
  endfunction

  logic [37:0] first_word;
  logic [37:0] second_word;
  logic [37:0] limit_word;
  logic [37:0] total;
  logic [1:0]  flags;
  int          sum_misses;
  int          bound_misses;
  int          below_misses;

  initial begin
    $display("pi: 20000 random sums against a plain adder");
    sum_misses = 0;
    bound_misses = 0;
    below_misses = 0;
    for (int i = 0; i < 20000; i++) begin
      first_word = random_word();
      second_word = random_word();
      limit_word = random_word();
      total = first_word + second_word;
      if (dut.add(first_word, second_word) != total ||
          dut.carries(first_word, second_word) != (total ^ first_word ^ second_word))
        sum_misses++;
      flags = dut.bounds(first_word, second_word, limit_word);
      if (flags != {!1'((total - limit_word - 38'd1) >> 37), total[37]})
        bound_misses++;
      if (dut.below(first_word, second_word, limit_word) != 1'((total - limit_word) >> 37))
        below_misses++;
    end
    check(sum_misses == 0, $sformatf("%0d of 20000 sums or carry words off a plain adder", sum_misses));
    check(bound_misses == 0, $sformatf("%0d of 20000 limit and sign flags off a plain adder", bound_misses));
    check(below_misses == 0, $sformatf("%0d of 20000 lower-limit flags off a plain adder", below_misses));

    $display("pi: reset to the preset");
    set_gains(128, 2, 128, 7);
    rst_n = 1'b1;
    #0.5 rst_n = 1'b0;
    #1;
    check(x == 18'(32 * 4096) && integral() == longint'(32) << 21, "x and integrator at 32.0 in reset");
    check(fraction_copies == {8{6'd0}} && sigma_delta_fractions == '0, "fraction copies at 0 in reset");
    #20 rst_n = 1'b1;
    run = 1'b1;
    reference_integrator = longint'(32) << 21;

    // First cycles of a unit error with the default gains
    $display("pi: two cycles at e = +1 with Kp = 2^-2, Ki = 2^-7");
    hold_error(1, 1, "first cycle");
    check(x == 18'(32 * 4096 + 1024), "x = 32 + 1/4 after one cycle");
    check(integral() == longint'(32) << 21, "integrator still 32 after one cycle");
    hold_error(1, 1, "second cycle");
    check(integral() == (longint'(32) << 21) + (longint'(1) << 14), "integrator = 32 + 1/128 after two cycles");
    check(x == 18'(32 * 4096 + 1024), "x = 32 + 1/4 after two cycles");
    hold_error(1, 1, "third cycle");
    check(x == 18'(32 * 4096 + 1024 + 32), "x = 32 + 1/4 + 1/128 after three cycles");

    // Step responses with the default gains
    $display("pi: step responses with the default gains");
    hold_error(1, 97, "e = +1");
    hold_error(-7, 100, "e = -7");
    hold_error(15, 50, "e = +15");

    // Bidirectional gains and weights
    $display("pi: Kp = 3 x 2^-4, Ki = 2^-11 on N and W at weight 2");
    set_gains(384, 4, 128, 11);
    misses = 0;
    for (int i = 0; i < 200; i++)
      step(8'b0000_1010, 4'b0000, (i % 3 == 0) ? 3 : -1, (i % 5 == 0) ? -5 : 1, 1, 1, misses);
    check(misses == 0, $sformatf("%0d of 200 cycles off the reference", misses));

    // Every odd error on every channel at every weight, with the other channels stopped
    $display("pi: every channel, weight and error");
    set_gains(1365, 9, 2731, 13);
    misses = 0;
    for (int c = 0; c < 4; c++)
      for (int code = 1; code < 4; code++)
        for (int e = -15; e <= 15; e += 2) begin
          load_code(16'd32 << 10);
          value = '{1, 1, 1, 1};
          value[c] = e;
          step(8'(code << (2 * c)), ~(4'd1 << c), value[0], value[1], value[2], value[3], misses);
        end
    check(misses == 0, $sformatf("%0d of 192 single-channel errors off the reference", misses));

    // Random channels, weights and stops with odd gains
    $display("pi: 2000 random cycles");
    for (int g = 0; g < 3; g++) begin
      set_gains(kp_values[g], 11 + g, ki_values[g], 13 + g);
      load_code(16'd32 << 10);
      misses = 0;
      for (int i = 0; i < 700; i++) begin
        for (int k = 0; k < 4; k++)
          value[k] = 2 * int'($urandom(seed) % 16) - 15;
        codes = 8'($urandom(seed));
        step(codes, 4'($urandom(seed)) & 4'($urandom(seed)), value[0], value[1], value[2], value[3], misses);
      end
      check(misses == 0, $sformatf("gains %0d and %0d: %0d of 700 random cycles off the reference",
                                   kp_values[g], ki_values[g], misses));
    end

    // Alternating errors leave the integrator where it was, since it accumulates exactly
    $display("pi: 400 cycles of alternating +1 and -1");
    for (int g = 0; g < 4; g++) begin
      set_gains(128, 2, mantissas[g], shifts[g]);
      load_code(16'd32 << 10);
      start = integral();
      misses = 0;
      for (int i = 0; i < 200; i++) begin
        step(8'h03, 4'b0000, 1, 1, 1, 1, misses);
        step(8'h03, 4'b0000, -1, 1, 1, 1, misses);
      end
      check(misses == 0 && integral() + reference_pending == start,
            $sformatf("Ki = %0d x 2^-%0d: %0d cycles off the reference, integrator moved %0d x 2^-21 in 400 cycles",
                      mantissas[g], shifts[g] + 7, misses, integral() + reference_pending - start));
    end

    // Shifts beyond the register's range drop mantissa bits
    $display("pi: shifts above 15");
    set_gains(4095, 16, 4095, 20);
    hold_error(15, 10, "shifts 16 and 20");
    set_gains(4095, 27, 4095, 31);
    hold_error(-15, 10, "shifts 27 and 31");

    // Clamp at both ends of the fine range
    $display("pi: clamp at 0 and 63.0");
    set_gains(4095, 0, 4095, 0);
    misses = 0;
    for (int i = 0; i < 10; i++)
      step(8'hFF, 4'b0000, 15, 15, 15, 15, misses);
    check(misses == 0 && x == 18'(TOP) && integral() == TOP_WIDE, "x and integrator held at 63.0");
    for (int i = 0; i < 10; i++)
      step(8'hFF, 4'b0000, -15, -15, -15, -15, misses);
    check(misses == 0 && x == 0 && integral() == 0, "x and integrator held at 0");
    check(top_misses == 0, $sformatf("x or the integrator above 63.0 in %0d cycles", top_misses));

    // Hold while run is low, and load the codes
    $display("pi: hold and load");
    run = 1'b0;
    void'(present(8'h03, 4'b0000, 15, 1, 1, 1));
    repeat (3) @(posedge clk_fb);
    #1;
    check(x == 0 && integral() == 0, "stopped filter holds");
    load_code(16'd20992);
    check(x == 18'(20992 * 4) && integral() == longint'(20992) << 11, "load takes 20.5");
    load_code(16'hFFFF);
    check(x == 18'(TOP) && integral() == TOP_WIDE, "load of 63.999 is held at 63.0");
    check(copy_misses == 0, $sformatf("a fraction copy differed from x in %0d cycles", copy_misses));

    // Move the integrator against a coarse step, and x one cycle later
    $display("pi: band steps of FINE_PER_COARSE");
    load_code(16'd4096);
    run = 1'b1;
    set_gains(128, 2, 128, 7);
    misses = 0;
    step(8'h03, 4'b0000, 1, 1, 1, 1, misses, -1);
    check(misses == 0 && int'(x) == 4 * 4096 + 1024 && integral() == longint'(34) << 21,
          $sformatf("coarse step down adds 30.0 to the integrator, x %0d still without it", x));
    step(8'h03, 4'b0000, 1, 1, 1, 1, misses);
    check(misses == 0 && int'(x) == 34 * 4096 + 1024 && integral() == (longint'(34) << 21) + (longint'(1) << 14),
          $sformatf("x takes the step a cycle later, x %0d", x));
    fine_per_coarse = 8'd255;
    step(8'h03, 4'b1111, 1, 1, 1, 1, misses, 1);
    step(8'h03, 4'b1111, 1, 1, 1, 1, misses);
    check(misses == 0 && x == 0 && integral() == 0, $sformatf("coarse step up by 63.75 clamps at 0, x %0d", x));

    finish_test();
  end

endmodule
