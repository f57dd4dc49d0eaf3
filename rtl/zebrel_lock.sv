// Lock and loss-of-lock detector
module zebrel_lock (
  input  logic            clk_fb,
  input  logic            rst_n,
  input  logic [3:0][2:0] magnitude,
  input  logic [3:0]      stopped,
  input  logic [7:0]      weights,
  input  logic [3:0]      threshold,
  input  logic [3:0]      window,
  input  logic            run,
  input  logic            clear,
  output logic            locked,
  output logic            lol
);

  logic [3:0]      weighted;
  logic [3:0]      near;
  logic [3:0]      saturated;
  logic [3:0][2:0] saturated_count;
  logic [15:0]     near_count;
  logic [15:0]     near_last;
  logic            all_near;
  logic            lost;
  logic            seen;

  // Judge every channel with a non-zero weight on its own error, |e| = 2 m + 1
  always_comb
    for (int i = 0; i < 4; i++) begin
      weighted[i]  = weights[2*i +: 2] != 2'd0;
      near[i]      = !stopped[i] && {magnitude[i], 1'b1} <= threshold;
      saturated[i] = stopped[i] || magnitude[i] == 3'd7;
    end

  assign all_near  = &(near | ~weighted);
  assign near_last = 16'((17'd1 << window) - 17'd1);

  // Lose lock on any channel saturated or stopped for 8 cycles after lock
  always_comb begin
    lost = 1'b0;
    for (int i = 0; i < 4; i++)
      lost |= weighted[i] && saturated[i] && saturated_count[i] == 3'd7;
    lost &= seen;
  end

  // Count near cycles, and saturated cycles per channel
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      near_count      <= '0;
      saturated_count <= '0;
      locked          <= 1'b0;
      lol             <= 1'b0;
      seen            <= 1'b0;
    end else if (clear) begin
      near_count      <= '0;
      saturated_count <= '0;
      locked          <= 1'b0;
      lol             <= 1'b0;
      seen            <= 1'b0;
    end else if (!run) begin
      near_count      <= '0;
      saturated_count <= '0;
    end else begin
      if (!all_near || lost)
        near_count <= '0;
      else if (near_count != near_last)
        near_count <= near_count + 16'd1;

      for (int i = 0; i < 4; i++)
        if (!weighted[i] || !saturated[i])
          saturated_count[i] <= '0;
        else if (saturated_count[i] != 3'd7)
          saturated_count[i] <= saturated_count[i] + 3'd1;

      if (lost) begin
        locked <= 1'b0;
        lol    <= 1'b1;
      end else if (all_near && near_count == near_last) begin
        locked <= 1'b1;
        seen   <= 1'b1;
      end
    end

endmodule
