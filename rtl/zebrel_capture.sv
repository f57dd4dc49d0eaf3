// Detector capture and decode
module zebrel_capture (
  input  logic            clk_fb,
  input  logic            rst_n,
  input  logic            enable,
  input  logic [3:0]      bb,
  input  logic [3:0]      toggle,
  input  logic [3:0][7:0] tdc,
  input  logic [7:0]      weights,
  output logic [3:0][2:0] magnitude,
  output logic [3:0]      stopped,
  output logic [3:0][7:0] weighted,
  output logic [3:0][5:0] low_select,
  output logic [3:0][3:0] high_select,
  output logic [3:0][1:0] negative,
  output logic [3:0][5:0] integral_low_select,
  output logic [3:0][3:0] integral_high_select,
  output logic [3:0][1:0] integral_negative
);

  logic [3:0]      bb_held;
  logic [3:0][7:0] tdc_held;
  logic [3:0]      toggle_held;
  logic [3:0]      toggle_last;
  logic            taken;
  logic            primed;
  logic [3:0][2:0] count;
  logic [3:0]      halted;
  logic [3:0][7:0] term;
  logic [3:0][5:0] low_next;
  logic [3:0][3:0] high_next;
  logic [3:0][1:0] negative_next;

  // Sample the detector mid-cycle, away from both comparisons, only while the filter runs. The detector is not
  // read during the band search, so its outputs may take any value then, unknown ones included.
  always_ff @(negedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      bb_held     <= '0;
      tdc_held    <= '0;
      toggle_held <= '0;
      toggle_last <= '0;
      taken       <= 1'b0;
      primed      <= 1'b0;
    end else begin
      bb_held     <= enable ? bb : '0;
      tdc_held    <= enable ? tdc : '0;
      toggle_held <= enable ? toggle : '0;
      toggle_last <= enable ? toggle_held : '0;
      taken       <= enable;
      primed      <= enable && taken;
    end

  // Count taps up to 7 with full adders. The eighth tap counts only while one of the others is clear, so the
  // sum never needs a clamp.
  function automatic logic [2:0] taps(input logic [7:0] value);
    logic last;
    logic sum_low, carry_low, sum_high, carry_high, sum_top, carry_top, sum_ones, carry_ones;
    last       = value[7] && (value | 8'h80) != 8'hFF;
    sum_low    = value[0] ^ value[1] ^ value[2];
    carry_low  = (value[0] & value[1]) | (value[2] & (value[0] ^ value[1]));
    sum_high   = value[3] ^ value[4] ^ value[5];
    carry_high = (value[3] & value[4]) | (value[5] & (value[3] ^ value[4]));
    sum_top    = value[6] ^ last;
    carry_top  = value[6] & last;
    sum_ones   = sum_low ^ sum_high ^ sum_top;
    carry_ones = (sum_low & sum_high) | (sum_top & (sum_low ^ sum_high));
    return {(carry_low & carry_high) | ((carry_low | carry_high) & (carry_top | carry_ones)) | (carry_top & carry_ones),
            carry_low ^ carry_high ^ carry_top ^ carry_ones, sum_ones};
  endfunction

  // Map a weight code to its weight
  function automatic logic [2:0] weight(input logic [1:0] code);
    case (code)
      2'd0:    return 3'd0;
      2'd1:    return 3'd1;
      2'd2:    return 3'd2;
      default: return 3'd4;
    endcase
  endfunction

  // Weigh s (2 m + 1) by its weight with shifts, where negating an odd number only inverts the bits above bit 0
  function automatic logic [7:0] weigh(input logic [4:0] value, input logic [2:0] scale);
    logic [7:0] wide;
    wide = 8'($signed(value));
    case (scale)
      3'd1:    return wide;
      3'd2:    return wide << 1;
      3'd4:    return wide << 2;
      default: return '0;
    endcase
  endfunction

  // Split s (2 m + 1) into radix-8 digits, d0 in {1, 3} and d1 in {0, 1, 2} with signs, and select the weighted
  // multiple of the gain that each digit needs: d0 x w in {1, 2, 4, 3, 6, 12}, d1 x w in {1, 2, 4, 8}. The
  // magnitudes depend on m alone, |d0| = 3 when m1 differs from m0 and |d1| = m2 + m1.
  for (genvar i = 0; i < 4; i++) begin : channel
    logic [4:0] value;
    logic [2:0] scale;
    logic       three;
    logic [1:0] size;
    assign count[i]  = taps(tdc_held[i]);
    assign halted[i] = !primed || toggle_held[i] == toggle_last[i];
    assign value     = {~bb_held[i], count[i] ^ {3{~bb_held[i]}}, 1'b1};
    assign scale     = halted[i] ? 3'd0 : weight(weights[2*i +: 2]);
    assign term[i]   = weigh(value, scale);
    assign three     = count[i][1] ^ count[i][0];
    assign size      = {count[i][2] & count[i][1], count[i][2] ^ count[i][1]};
    assign low_next[i]  = {{scale == 3'd4, scale == 3'd2, scale == 3'd1} & {3{three}},
                           {scale == 3'd4, scale == 3'd2, scale == 3'd1} & {3{!three}}};
    assign high_next[i] = {scale == 3'd4 && size == 2'd2,
                           (scale == 3'd4 && size == 2'd1) || (scale == 3'd2 && size == 2'd2),
                           (scale == 3'd2 && size == 2'd1) || (scale == 3'd1 && size == 2'd2),
                           scale == 3'd1 && size == 2'd1};
    assign negative_next[i] = {scale != 3'd0 && !bb_held[i], scale != 3'd0 && (count[i][1] ^ !bb_held[i])};
  end

  // Register the decoded channels on the next rising edge. A channel whose toggle did not move since the last
  // capture, or that has not been captured twice, reads stopped and weighs nothing.
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      magnitude   <= '0;
      stopped     <= '1;
      weighted    <= '0;
      low_select  <= '0;
      high_select <= '0;
      negative    <= '0;
    end else begin
      magnitude   <= count;
      stopped     <= halted;
      weighted    <= term;
      low_select  <= low_next;
      high_select <= high_next;
      negative    <= negative_next;
    end

  // Keep a second copy of the digit selects for the filter's integral rows, so that each copy drives half the
  // rows. The attribute stops synthesis from merging the copies.
  (* keep *)
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      integral_low_select  <= '0;
      integral_high_select <= '0;
      integral_negative    <= '0;
    end else begin
      integral_low_select  <= low_next;
      integral_high_select <= high_next;
      integral_negative    <= negative_next;
    end

endmodule
