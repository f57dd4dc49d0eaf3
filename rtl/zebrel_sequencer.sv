// Start-up sequencer
module zebrel_sequencer #(
  parameter logic [15:0] FINE_SPAN_NOMINAL = 16'd2931,    // 63 x 0.426 MHz / 600 MHz, 0.16
  parameter int          SETTLE_CYCLES     = 8,
  parameter int          TIMEOUT_CYCLES    = 64
) (
  input  logic        ref_clk,
  input  logic        rst_n,

  // control fields
  input  logic        enable,
  input  logic [1:0]  mode,
  input  logic        warm_start,
  input  logic        restart,
  input  logic [5:0]  cal_coarse,
  input  logic [3:0]  cal_window,
  input  logic [15:0] cal_fine,
  input  logic        mesh_locked,

  // band counter
  input  logic [15:0] count,

  // apply handshake
  input  logic        busy,
  input  logic        load_done,
  output logic        load_request,
  output logic [5:0]  load_coarse,
  output logic [15:0] load_fine,
  output logic        clear_request,
  output logic        hold,

  // wanted loop settings
  output logic        run,
  output logic        track,
  output logic        bidirectional,

  // results
  output logic        measured,
  output logic [7:0]  measured_fine_per_coarse,
  output logic [7:0]  measured_gain_scale,
  output logic [15:0] window_count,
  output logic [3:0]  state,
  output logic        cal_fail
);

  localparam logic [3:0] OFF     = 4'd0;
  localparam logic [3:0] LOAD    = 4'd1;
  localparam logic [3:0] SEARCH  = 4'd2;
  localparam logic [3:0] PICK    = 4'd3;
  localparam logic [3:0] MEASURE = 4'd4;
  localparam logic [3:0] RUN     = 4'd5;
  localparam logic [3:0] RUN_BI  = 4'd6;
  localparam logic [3:0] FAILED  = 4'd7;

  localparam logic [1:0] WINDOW_IDLE   = 2'd0;
  localparam logic [1:0] WINDOW_ACK    = 2'd1;
  localparam logic [1:0] WINDOW_SETTLE = 2'd2;
  localparam logic [1:0] WINDOW_COUNT  = 2'd3;

  localparam logic [1:0] MODE_BIDIRECTIONAL = 2'd2;

  localparam logic [15:0] SEARCH_TARGET = 16'd128;
  localparam logic [11:0] SEARCH_LENGTH = 12'd255;
  localparam logic [15:0] FINE_MIDDLE   = 16'h8000;
  localparam logic [15:0] FINE_TOP      = 16'hFC00;
  localparam logic [15:0] FINE_LOWEST   = 16'd4096;
  localparam logic [15:0] FINE_HIGHEST  = 16'd60416;

  logic [1:0]  mesh_sync;
  logic        warm;
  logic [3:0]  window_log2;
  logic [1:0]  window;
  logic [11:0] timer;
  logic [15:0] start_count;
  logic        window_done;
  logic [5:0]  timeout;

  logic [2:0]  search_bit;
  logic [5:0]  trial;
  logic [5:0]  result;
  logic        have_below;
  logic        have_above;
  logic [15:0] count_below;
  logic [15:0] count_above;

  logic [5:0]  chosen;
  logic [2:0]  measure_step;
  logic [15:0] count_fine_low;
  logic [15:0] count_fine_high;
  logic [15:0] count_neighbour;
  logic [1:0]  calculation;
  logic        calculating;
  logic [15:0] fine_start;
  logic [7:0]  mesh_count;

  logic        quotient_start;
  logic [15:0] quotient_multiplicand;
  logic [15:0] quotient_multiplier;
  logic        quotient_done;
  logic [31:0] quotient;

  logic [15:0] measure_target;
  logic [11:0] measure_length;
  logic [5:0]  neighbour;
  logic [15:0] coarse_step;
  logic [15:0] fine_span;
  logic [15:0] fine_offset;
  logic        usable;
  logic [23:0] scale_rounded;
  logic        keep;
  logic [5:0]  next_trial;
  logic [5:0]  picked;

  // Derive the measurement figures from the three counts
  assign measure_target = 16'd1 << (window_log2 - 4'd1);
  assign measure_length = 12'((13'd1 << window_log2) - 13'd1);
  assign neighbour      = (chosen == 6'd63) ? 6'd62 : chosen + 6'd1;
  assign coarse_step    = (chosen == 6'd63) ? count_fine_low - count_neighbour
                                            : count_neighbour - count_fine_low;
  assign fine_span      = count_fine_high - count_fine_low;
  assign fine_offset    = measure_target - count_fine_low;
  assign usable         = !coarse_step[15] && coarse_step != '0 && !fine_span[15] && fine_span != '0;
  assign scale_rounded  = {1'b0, quotient[31:9]} + 24'(quotient[8]);

  // Choose the next trial and the nearer of the final band and the one above
  assign keep       = window_count <= SEARCH_TARGET;
  assign next_trial = (keep ? trial : result) | (6'd1 << (search_bit - 3'd1));
  assign picked     = (have_above && count_above - SEARCH_TARGET < SEARCH_TARGET - count_below)
                    ? result + 6'd1 : result;

  // Share one divider between the three results
  always_comb
    case (calculation)
      2'd0:    {quotient_multiplicand, quotient_multiplier} = {16'd252, coarse_step};
      2'd1:    {quotient_multiplicand, quotient_multiplier} = {FINE_SPAN_NOMINAL, measure_target};
      default: {quotient_multiplicand, quotient_multiplier} = {16'd64512, fine_offset};
    endcase

  zebrel_quotient quotient_unit (
    .clk(ref_clk), .rst_n(rst_n), .start(quotient_start), .multiplicand(quotient_multiplicand),
    .multiplier(quotient_multiplier), .divisor(fine_span), .done(quotient_done), .quotient(quotient)
  );

  // Wanted loop settings. A warm start runs the filter from the apply that loads its codes and tracks the band with
  // register 11 at once. After a cold start the feedback domain measures the coarse step in closed loop before it
  // tracks, because the counted FINE_PER_COARSE can be several codes off.
  assign run           = state == RUN || state == RUN_BI || (state == LOAD && warm);
  assign track         = run && warm;
  assign bidirectional = state == RUN_BI;

  // Send nothing while off, so that a start leaves as one apply with its load. A restart or a disable
  // written with new settings reaches OFF one cycle after those settings change, so hold in that cycle too.
  assign hold = state == OFF || restart || !enable;

  // Synchronise mesh_locked
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      mesh_sync <= '0;
    else
      mesh_sync <= {mesh_sync[0], mesh_locked};

  // Sequence
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state                    <= OFF;
      cal_fail                 <= 1'b0;
      warm                     <= 1'b0;
      window_log2              <= 4'd8;
      load_request             <= 1'b0;
      load_coarse              <= '0;
      load_fine                <= '0;
      clear_request            <= 1'b0;
      window                   <= WINDOW_IDLE;
      timer                    <= '0;
      start_count              <= '0;
      window_count             <= '0;
      window_done              <= 1'b0;
      timeout                  <= '0;
      search_bit               <= '0;
      trial                    <= '0;
      result                   <= '0;
      have_below               <= 1'b0;
      have_above               <= 1'b0;
      count_below              <= '0;
      count_above              <= '0;
      chosen                   <= '0;
      measure_step             <= '0;
      count_fine_low           <= '0;
      count_fine_high          <= '0;
      count_neighbour          <= '0;
      calculation              <= '0;
      calculating              <= 1'b0;
      quotient_start           <= 1'b0;
      fine_start               <= '0;
      measured                 <= 1'b0;
      measured_fine_per_coarse <= '0;
      measured_gain_scale      <= '0;
      mesh_count               <= '0;
    end else begin
      load_request   <= 1'b0;
      clear_request  <= 1'b0;
      window_done    <= 1'b0;
      quotient_start <= 1'b0;
      measured       <= 1'b0;

      // Load a code, wait for its acknowledgement and the settling gap, then count
      case (window)
        WINDOW_ACK:
          if (load_done) begin
            window <= WINDOW_SETTLE;
            timer  <= 12'(SETTLE_CYCLES - 1);
          end
        WINDOW_SETTLE:
          if (timer == '0) begin
            window      <= WINDOW_COUNT;
            start_count <= count;
            timer       <= (state == MEASURE) ? measure_length : SEARCH_LENGTH;
          end else
            timer <= timer - 12'd1;
        WINDOW_COUNT:
          if (timer == '0) begin
            window       <= WINDOW_IDLE;
            window_count <= count - start_count;
            window_done  <= 1'b1;
          end else
            timer <= timer - 12'd1;
        default: ;
      endcase

      // Give up when an apply is not acknowledged in time
      if (busy && state != OFF && state != FAILED)
        timeout <= timeout + 6'd1;
      else
        timeout <= '0;

      case (state)
        OFF:
          if (enable) begin
            state         <= LOAD;
            cal_fail      <= 1'b0;
            warm          <= warm_start;
            window_log2   <= cal_window;
            clear_request <= 1'b1;
            load_request  <= 1'b1;
            window        <= WINDOW_ACK;
            if (warm_start) begin
              load_coarse <= cal_coarse;
              load_fine   <= cal_fine;
            end else begin
              load_coarse <= 6'd32;
              load_fine   <= FINE_MIDDLE;
              search_bit  <= 3'd5;
              trial       <= 6'd32;
              result      <= '0;
              have_below  <= 1'b0;
              have_above  <= 1'b0;
            end
          end

        LOAD:
          if (window == WINDOW_ACK && load_done) begin
            if (warm) begin
              state  <= RUN;
              window <= WINDOW_IDLE;
            end else
              state <= SEARCH;
          end

        // Keep a trial bit while the band counts at or below the target
        SEARCH:
          if (window_done) begin
            if (keep) begin
              result      <= trial;
              count_below <= window_count;
              have_below  <= 1'b1;
            end else begin
              count_above <= window_count;
              have_above  <= 1'b1;
            end
            if (search_bit == '0)
              state <= PICK;
            else begin
              trial        <= next_trial;
              search_bit   <= search_bit - 3'd1;
              load_request <= 1'b1;
              load_coarse  <= next_trial;
              load_fine    <= FINE_MIDDLE;
              window       <= WINDOW_ACK;
            end
          end

        // The last kept trial is the final band and the last dropped one is the band above it, so both
        // counts are known except at code 0, which the search never tries
        PICK:
          if (!have_below) begin
            if (window_done) begin
              count_below <= window_count;
              have_below  <= 1'b1;
            end else if (window == WINDOW_IDLE) begin
              load_request <= 1'b1;
              load_coarse  <= '0;
              load_fine    <= FINE_MIDDLE;
              window       <= WINDOW_ACK;
            end
          end else if ((result == 6'd0 && count_below > SEARCH_TARGET)
                    || (result == 6'd63 && count_below < SEARCH_TARGET)) begin
            state    <= FAILED;
            cal_fail <= 1'b1;
          end else begin
            chosen       <= picked;
            state        <= MEASURE;
            measure_step <= '0;
            load_request <= 1'b1;
            load_coarse  <= picked;
            load_fine    <= '0;
            window       <= WINDOW_ACK;
          end

        // Count at (c, fine 0), (c, fine 63) and the neighbouring band at fine 0
        MEASURE:
          case (measure_step)
            3'd0:
              if (window_done) begin
                count_fine_low <= window_count;
                measure_step   <= 3'd1;
                load_request   <= 1'b1;
                load_coarse    <= chosen;
                load_fine      <= FINE_TOP;
                window         <= WINDOW_ACK;
              end
            3'd1:
              if (window_done) begin
                count_fine_high <= window_count;
                measure_step    <= 3'd2;
                load_request    <= 1'b1;
                load_coarse     <= neighbour;
                load_fine       <= '0;
                window          <= WINDOW_ACK;
              end
            3'd2:
              if (window_done) begin
                count_neighbour <= window_count;
                measure_step    <= 3'd3;
                calculation     <= '0;
                calculating     <= 1'b0;
              end

            // Divide for the fine codes per coarse step, the gain scale and the start code. Keep register 11
            // and start from fine 32 when a count difference is not positive.
            3'd3:
              if (!usable) begin
                fine_start   <= FINE_MIDDLE;
                measure_step <= 3'd4;
              end else if (!calculating) begin
                quotient_start <= 1'b1;
                calculating    <= 1'b1;
              end else if (quotient_done) begin
                calculating <= 1'b0;
                calculation <= calculation + 2'd1;
                case (calculation)
                  2'd0:
                    measured_fine_per_coarse <= (quotient < 32'd16) ? 8'd16
                                              : (quotient > 32'd255) ? 8'd255 : quotient[7:0];
                  2'd1:
                    measured_gain_scale <= (scale_rounded == '0) ? 8'd1
                                         : (scale_rounded > 24'd255) ? 8'd255 : scale_rounded[7:0];
                  default: begin
                    fine_start   <= (fine_offset[15] || quotient < 32'(FINE_LOWEST)) ? FINE_LOWEST
                                  : (quotient > 32'(FINE_HIGHEST)) ? FINE_HIGHEST : quotient[15:0];
                    measured     <= 1'b1;
                    measure_step <= 3'd4;
                  end
                endcase
              end

            // Load the start code and run the filter from the same apply
            default: begin
              state        <= RUN;
              load_request <= 1'b1;
              load_coarse  <= chosen;
              load_fine    <= fine_start;
            end
          endcase

        // Switch to the bidirectional set after 256 cycles of mesh_locked, and back at once when it falls
        RUN:
          if (mode == MODE_BIDIRECTIONAL && mesh_sync[1]) begin
            mesh_count <= mesh_count + 8'd1;
            if (mesh_count == 8'd255)
              state <= RUN_BI;
          end else
            mesh_count <= '0;

        RUN_BI:
          if (mode != MODE_BIDIRECTIONAL || !mesh_sync[1]) begin
            state      <= RUN;
            mesh_count <= '0;
          end

        default: ;
      endcase

      if (timeout == 6'(TIMEOUT_CYCLES - 1)) begin
        state    <= FAILED;
        cal_fail <= 1'b1;
        window   <= WINDOW_IDLE;
      end

      // Stop while disabled and start again after a restart
      if (restart || !enable) begin
        state      <= OFF;
        window     <= WINDOW_IDLE;
        mesh_count <= '0;
      end
    end

endmodule
