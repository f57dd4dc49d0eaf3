// Capture and decode testbench
`timescale 1ns/1ps
module tb_capture;
  `include "checks.svh"

  localparam real DCO_NS = 1000.0 / 600.0;

  logic            clk_fb = 1'b1;
  logic            rst_n;
  logic            enable = 1'b1;
  logic [3:0]      divide = 4'd15;
  logic [3:0]      high_cycles;
  logic [3:0]      low_cycles;
  logic [3:0]      bb = '0;
  logic [3:0]      toggle = '0;
  logic [3:0][7:0] tdc = '0;
  logic [7:0]      weights = 8'b11_10_01_11;
  logic [3:0][2:0] magnitude;
  logic [3:0]      stopped;
  logic [3:0][7:0] weighted;
  logic [3:0][5:0] low_select;
  logic [3:0][3:0] high_select;
  logic [3:0][1:0] negative;
  logic [3:0][5:0] integral_low_select;
  logic [3:0][3:0] integral_high_select;
  logic [3:0][1:0] integral_negative;

  zebrel_phase_table phases (.divide(divide), .high(high_cycles), .low(low_cycles));

  zebrel_capture dut (
    .clk_fb(clk_fb), .rst_n(rst_n), .enable(enable), .bb(bb), .toggle(toggle), .tdc(tdc), .weights(weights),
    .magnitude(magnitude),
    .stopped(stopped), .weighted(weighted), .low_select(low_select), .high_select(high_select), .negative(negative),
    .integral_low_select(integral_low_select), .integral_high_select(integral_high_select),
    .integral_negative(integral_negative)
  );

  // Compare the integral rows' copy of the digit selects with the selects after every rising edge
  int copy_misses = 0;

  always @(posedge clk_fb)
    #0.05 if ({integral_low_select, integral_high_select, integral_negative} != {low_select, high_select, negative})
      copy_misses++;

  // Run clk_fb with the divider's duty at 600 MHz, N = 15
  initial begin
    #5;
    forever begin
      clk_fb = 1'b0;
      #(low_cycles * DCO_NS);
      clk_fb = 1'b1;
      #(high_cycles * DCO_NS);
    end
  end

  // Present one comparison 3 ns after a rising edge and flip its channels' toggles
  task automatic compare(input logic [3:0] signs, input logic [3:0][7:0] codes, input logic [3:0] flips);
    @(posedge clk_fb) #3;
    bb = signs;
    tdc = codes;
    toggle = toggle ^ flips;
  endtask

  // Wait for the capture on the falling edge and the decode on the next rising edge
  task automatic decoded;
    @(negedge clk_fb);
    @(posedge clk_fb) #0.1;
  endtask

  // Weight each code as the register map defines it, and form s (2 min(m, 7) + 1)
  function automatic int weight(input logic [1:0] code);
    case (code)
      2'd0:    return 0;
      2'd1:    return 1;
      2'd2:    return 2;
      default: return 4;
    endcase
  endfunction

  function automatic int expected(input bit positive, input int taps);
    int size;
    size = 2 * ((taps > 7) ? 7 : taps) + 1;
    return positive ? size : -size;
  endfunction

  // Read a channel's digit selects back as the multiple of the gain that they stand for
  function automatic int digit_value(input int channel);
    int         low_multiples [6] = '{1, 2, 4, 3, 6, 12};
    int         high_multiples [4] = '{8, 16, 32, 64};
    logic [5:0] lows;
    logic [3:0] highs;
    logic [1:0] signs;
    int         low;
    int         high;
    int         count;
    lows = 6'(24'(low_select) >> (6 * channel));
    highs = 4'(16'(high_select) >> (4 * channel));
    signs = 2'(8'(negative) >> (2 * channel));
    low = 0;
    high = 0;
    count = 0;
    for (int k = 0; k < 6; k++)
      if (lows[k]) begin
        low = low_multiples[k];
        count++;
      end
    for (int k = 0; k < 4; k++)
      if (highs[k]) begin
        high = high_multiples[k];
        count++;
      end
    if (count > 2)
      return 9999;
    return (signs[0] ? -low : low) + (signs[1] ? -high : high);
  endfunction

  // Check every channel's weighted term and digits against w s (2 m + 1), with the counts packed four bits each
  function automatic int channel_misses(input logic [3:0] signs, input logic [15:0] taps, input logic [3:0] stops);
    int misses;
    int value;
    misses = 0;
    for (int c = 0; c < 4; c++) begin
      value = stops[c] ? 0 : weight(2'(weights >> (2 * c))) * expected(signs[c], int'(4'(taps >> (4 * c))));
      if (int'($signed(8'(32'(weighted) >> (8 * c)))) != value || digit_value(c) != value)
        misses++;
    end
    return misses;
  endfunction

  int         misses;
  logic [7:0] bits;

  initial begin
    $display("capture: reset");
    rst_n = 1'b1;
    #0.5 rst_n = 1'b0;
    #1;
    check(stopped == 4'b1111 && weighted == '0 && magnitude == '0 && low_select == '0 && high_select == '0 &&
          negative == '0, "every channel reads stopped and weighs nothing in reset");
    #20 rst_n = 1'b1;

    // Walk every channel, sign and tap count
    $display("capture: decode table on channels N, W, S and E");
    misses = 0;
    for (int channel = 0; channel < 4; channel++)
      for (int positive = 0; positive < 2; positive++)
        for (int taps = 0; taps <= 8; taps++) begin
          logic [3:0][7:0] codes;
          logic [15:0] packed_taps;
          codes = {4{8'hA5}};
          codes[channel] = 8'((16'd1 << taps) - 16'd1);
          compare(4'b0101 ^ (4'(positive) << channel), codes, 4'b1111);
          decoded();
          packed_taps = 16'h4444;
          packed_taps[4*channel +: 4] = 4'(taps);
          if (int'(magnitude[channel]) != ((taps > 7) ? 7 : taps) || int'(magnitude[(channel + 1) % 4]) != 4 ||
              channel_misses(bb, packed_taps, 4'b0000) != 0)
            misses++;
        end
    check(misses == 0, $sformatf("%0d of 72 decodes wrong", misses));

    // Every weight code on every channel, both signs and every count
    $display("capture: weight codes and digits");
    misses = 0;
    for (int code = 0; code < 256; code += 3)
      for (int taps = 0; taps < 8; taps++) begin
        weights = 8'(code);
        compare(4'b0110 ^ 4'(taps), {8'h00, 8'((16'd1 << ((taps + 3) % 8)) - 16'd1),
                                     8'((16'd1 << (7 - taps)) - 16'd1), 8'((16'd1 << taps) - 16'd1)}, 4'b1111);
        decoded();
        misses += channel_misses(bb, {4'd0, 4'((taps + 3) % 8), 4'(7 - taps), 4'(taps)}, 4'b0000);
      end
    check(misses == 0, $sformatf("%0d of 2752 weighted channels wrong", misses));
    weights = 8'b00_00_00_11;

    // Count every 8-bit pattern, bubbles included, saturating at 7
    $display("capture: tap count of all 256 patterns");
    misses = 0;
    for (int pattern = 0; pattern < 256; pattern++) begin
      bits = 8'(pattern);
      compare(4'b0000, {4{bits}}, 4'b1111);
      decoded();
      if (int'(magnitude[2]) != (($countones(bits) > 7) ? 7 : $countones(bits)))
        misses++;
    end
    check(misses == 0, $sformatf("%0d of 256 patterns counted wrong", misses));

    // Capture on the falling edge only, decode on the rising edge only
    $display("capture: sampling edges");
    compare(4'b0001, '0, 4'b1111);
    decoded();
    check($signed(weighted[0]) == 4 && digit_value(0) == 4, "captured +1, weighted by 4");
    bb = 4'b0000;
    tdc[0] = 8'hFF;
    toggle = ~toggle;
    @(negedge clk_fb) #0.1;
    check($signed(weighted[0]) == 4, "decode holds through the falling edge that captures -15");
    @(posedge clk_fb) #0.1;
    check($signed(weighted[0]) == -60 && digit_value(0) == -60 && magnitude[0] == 3'd7,
          "rising edge takes the capture, -15 x 4");
    toggle = ~toggle;
    @(negedge clk_fb) #0.1;
    bb = 4'b0001;
    tdc[0] = 8'h00;
    toggle = ~toggle;
    @(posedge clk_fb) #0.1;
    check($signed(weighted[0]) == -60, "input changed after the falling edge waits for the next capture");
    decoded();
    check($signed(weighted[0]) == 4, "next capture takes +1");

    // Stop channel W: its toggle stays put from one capture to the next
    $display("capture: stopped channel");
    weights = 8'b00_00_11_00;
    compare(4'b0000, '0, 4'b1111);
    decoded();
    check(stopped == 4'b0000, "every toggling channel runs");
    compare(4'b0000, '0, 4'b1101);
    decoded();
    check(stopped == 4'b0010 && weighted[1] == '0 && digit_value(1) == 0,
          "W reads stopped at the first capture without a flip and weighs nothing");
    compare(4'b0000, '0, 4'b1101);
    decoded();
    check(stopped == 4'b0010, "W stays stopped");
    compare(4'b0000, '0, 4'b1111);
    decoded();
    check(stopped == 4'b0000, "W runs again once its toggle flips");

    // With the filter off, unknown detector outputs are not sampled and every channel reads stopped
    $display("capture: disabled with unknown inputs");
    weights = 8'hFF;
    enable = 1'b0;
    {bb, tdc, toggle} = 'x;
    repeat (4) @(posedge clk_fb);
    #0.1;
    check(stopped == 4'b1111 && weighted == '0 && low_select == '0 && high_select == '0 && negative == '0 &&
          !$isunknown({magnitude, stopped, weighted, low_select, high_select, negative}),
          "disabled: every channel stopped, nothing weighed, nothing unknown");

    // Enabled again, a channel needs two captures before its toggle is judged
    {bb, tdc, toggle} = '0;
    @(negedge clk_fb) #0.1;
    enable = 1'b1;
    compare(4'b1111, '0, 4'b1111);
    decoded();
    check(stopped == 4'b1111, "first capture after the enable reads stopped");
    compare(4'b1111, '0, 4'b1111);
    decoded();
    check(stopped == 4'b0000 && $signed(weighted[0]) == 4, "second capture reads the channels live");
    check(copy_misses == 0, $sformatf("the integral copy of the digit selects differed at %0d edges", copy_misses));

    finish_test();
  end

endmodule
