// Sequential multiply and divide
module zebrel_quotient (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] multiplicand,
  input  logic [15:0] multiplier,
  input  logic [15:0] divisor,
  output logic        done,
  output logic [31:0] quotient
);

  typedef enum logic [1:0] {IDLE, MULTIPLY, DIVIDE} phase_t;

  phase_t      phase;
  logic [4:0]  step;
  logic [31:0] factor;
  logic [15:0] bits;
  logic [15:0] remainder;
  logic [16:0] shifted;

  // Shift the next dividend bit into the remainder
  assign shifted = {remainder, quotient[31]};

  // Multiply by shift and add onto half the divisor, which rounds the result, then divide one bit a cycle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase     <= IDLE;
      step      <= '0;
      factor    <= '0;
      bits      <= '0;
      remainder <= '0;
      quotient  <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (start) begin
            phase     <= MULTIPLY;
            step      <= '0;
            factor    <= {16'd0, multiplicand};
            bits      <= multiplier;
            remainder <= '0;
            quotient  <= {17'd0, divisor[15:1]};
          end
        MULTIPLY: begin
          if (bits[0])
            quotient <= quotient + factor;
          factor <= factor << 1;
          bits   <= bits >> 1;
          step   <= step + 5'd1;
          if (step == 5'd15) begin
            phase <= DIVIDE;
            step  <= '0;
          end
        end
        DIVIDE: begin
          if (shifted >= {1'b0, divisor}) begin
            remainder <= 16'(shifted - {1'b0, divisor});
            quotient  <= {quotient[30:0], 1'b1};
          end else begin
            remainder <= shifted[15:0];
            quotient  <= {quotient[30:0], 1'b0};
          end
          step <= step + 5'd1;
          if (step == 5'd31) begin
            phase <= IDLE;
            done  <= 1'b1;
          end
        end
        default: phase <= IDLE;
      endcase
    end

endmodule
