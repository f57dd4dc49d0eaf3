// Band tracking
module zebrel_track #(
  parameter int SETTLE_LOG2 = 10
) (
  input  logic        clk_fb,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        trusted,
  input  logic        restart,
  input  logic        apply,
  input  logic        blocked,
  input  logic        settled,
  input  logic [7:0]  register_step,
  input  logic [17:0] x,
  input  logic [5:0]  coarse,
  output logic [7:0]  fine_per_coarse,
  output logic        measuring,
  output logic        probing,
  output logic        step_up,
  output logic        step_down,
  output logic        changed
);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] WAIT   = 3'd1;
  localparam logic [2:0] BEFORE = 3'd2;
  localparam logic [2:0] SETTLE = 3'd3;
  localparam logic [2:0] AFTER  = 3'd4;
  localparam logic [2:0] TALLY  = 3'd5;
  localparam logic [2:0] BACK   = 3'd6;

  localparam logic [17:0] TOP         = 18'(63 << 12);
  localparam int          TIMER_BITS  = (SETTLE_LOG2 > 8) ? SETTLE_LOG2 : 8;
  localparam logic [TIMER_BITS-1:0] AVERAGE_LAST = TIMER_BITS'(255);
  localparam logic [TIMER_BITS-1:0] SETTLE_LAST  = TIMER_BITS'((1 << SETTLE_LOG2) - 1);

  logic       low;
  logic       high;
  logic       upward;
  logic [3:0] count;
  logic       fire;
  logic       known;

  logic [2:0]            phase;
  logic [TIMER_BITS-1:0] timer;
  logic                  probe_up;
  logic                  spoiled;
  logic                  done;
  logic                  refined;
  logic [25:0]           sum_before;
  logic [25:0]           sum_after;
  logic [25:0]           sum_last;
  logic [26:0]           moved;
  logic [8:0]            measured;
  logic                  usable;
  logic                  probe;
  logic                  probe_back;
  logic                  second;
  logic                  other_fits;
  logic [7:0]            step_above;
  logic [7:0]            step_below;

  // Track once the step is trusted from the register or measured here
  assign known = enable && (trusted || done) && phase == IDLE;

  // Watch for the fine code within 4 of either end
  assign low  = x[17:12] <= 6'd4;
  assign high = x[17:12] >= 6'd59;

  // Step on the 16th consecutive cycle at one end, if the coarse code can move. A load on the same edge takes precedence.
  assign fire = known && !blocked && (low || high) && count == 4'd15 && high == upward &&
                (high ? coarse != 6'd63 : coarse != 6'd0);

  // Step out at the end of the first average and back after the second
  assign probe      = phase == BEFORE && timer == AVERAGE_LAST;
  assign probe_back = phase == BACK;

  assign step_up   = (fire && high) || (probe && probe_up) || (probe_back && !probe_up);
  assign step_down = (fire && low) || (probe && !probe_up) || (probe_back && probe_up);

  assign changed = fire;

  assign measuring = phase != IDLE;
  assign probing   = phase != IDLE && phase != WAIT;

  // Count consecutive cycles at the same end
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      count  <= '0;
      upward <= 1'b0;
    end else if (restart || !known || blocked || !(low || high) || fire) begin
      count  <= '0;
      upward <= high;
    end else if (count != 4'd0 && high != upward) begin
      count  <= 4'd1;
      upward <= high;
    end else begin
      if (count != 4'd15)
        count <= count + 4'd1;
      upward <= high;
    end

  // Read the settled change of x across one coarse step, averaged over 256 cycles on either side, in quarter codes.
  // The step goes up from the upper half of the fine range and down from the lower half, so the loop can settle.
  assign sum_last = sum_after + 26'(x);
  assign moved    = probe_up ? {1'b0, sum_before} - {1'b0, sum_after} : {1'b0, sum_after} - {1'b0, sum_before};
  assign measured = 9'((moved + 27'(1 << 17)) >> 18);
  assign usable   = !moved[26] && measured >= 9'd16 && measured <= 9'd255;

  // Probe the other direction as well when the locked code leaves room for it, two codes to spare. The settled x
  // before the first probe stands for the locked code.
  assign other_fits = probe_up ? 7'(sum_before[25:20]) + 7'(step_above[7:2]) + 7'd2 <= 7'd62 :
                                 7'(sum_before[25:20]) >= 7'(step_below[7:2]) + 7'd3;

  // Measure the coarse step in closed loop before the first band change. A stopped channel or a clamped x spoils
  // the reading, and the register value is kept then.
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      phase           <= IDLE;
      timer           <= '0;
      probe_up        <= 1'b0;
      spoiled         <= 1'b0;
      done            <= 1'b0;
      refined         <= 1'b0;
      sum_before      <= '0;
      sum_after       <= '0;
      second          <= 1'b0;
      step_above      <= '0;
      step_below      <= '0;
      fine_per_coarse <= '0;
    end else begin
      // Offer the step of the next change, the one just measured on the way back
      if (phase == TALLY && usable && !spoiled)
        fine_per_coarse <= measured[7:0];
      else
        fine_per_coarse <= (measuring ? probe_up : x[17]) ? step_above : step_below;

      // Keep the step of the band pair just crossed for the way back, and the other as the estimate of the next
      // pair
      if (fire && high)
        step_below <= step_above;
      if (fire && low)
        step_above <= step_below;

      if (apply && (restart || !refined)) begin
        fine_per_coarse <= register_step;
        step_above      <= register_step;
        step_below      <= register_step;
      end

      if (restart) begin
        phase   <= IDLE;
        done    <= 1'b0;
        refined <= 1'b0;
        second  <= 1'b0;
      end else if (!enable)
        phase <= IDLE;
      else
        case (phase)
          IDLE:
            if (!trusted && !done)
              phase <= WAIT;

          WAIT:
            if (trusted) begin
              phase  <= IDLE;
              second <= 1'b0;
            end else if (settled) begin
              phase      <= BEFORE;
              timer      <= '0;
              if (!second)
                probe_up <= (x[17] && coarse != 6'd63) || coarse == 6'd0;
              spoiled    <= 1'b0;
              sum_before <= '0;
            end

          BEFORE: begin
            sum_before <= sum_before + 26'(x);
            spoiled    <= spoiled || blocked;
            timer      <= timer + 1'b1;
            if (timer == AVERAGE_LAST) begin
              phase <= SETTLE;
              timer <= '0;
            end
          end

          SETTLE: begin
            spoiled <= spoiled || blocked;
            timer   <= timer + 1'b1;
            if (timer == SETTLE_LAST) begin
              phase     <= AFTER;
              timer     <= '0;
              sum_after <= '0;
            end
          end

          AFTER: begin
            sum_after <= sum_last;
            spoiled   <= spoiled || blocked || x == '0 || x == TOP;
            timer     <= timer + 1'b1;
            if (timer == AVERAGE_LAST)
              phase <= TALLY;
          end

          // Take the difference of the two sums one cycle after the last, so that the sum of x and the
          // difference are not in one cycle. The first reading also stands for the other direction until that is
          // measured.
          TALLY: begin
            phase <= BACK;
            if (usable && !spoiled) begin
              refined <= 1'b1;
              if (probe_up || !second)
                step_above <= measured[7:0];
              if (!probe_up || !second)
                step_below <= measured[7:0];
            end else
              second <= 1'b1;
          end

          // Return, then settle and probe the other direction if it fits, from the same locked code
          default:
            if (!second && other_fits && coarse != (probe_up ? 6'd1 : 6'd62)) begin
              phase    <= WAIT;
              second   <= 1'b1;
              probe_up <= !probe_up;
            end else begin
              phase  <= IDLE;
              second <= 1'b0;
              done   <= 1'b1;
            end
        endcase
    end

endmodule
