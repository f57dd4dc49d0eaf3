// Lock detector testbench
`timescale 1ns/1ps
module tb_lock;
  `include "checks.svh"

  logic            clk_fb = 1'b0;
  logic            rst_n;
  logic [3:0][2:0] magnitude = '0;
  logic [3:0]      stopped = '0;
  logic [7:0]      weights = 8'h03;
  logic [3:0]      threshold = 4'd3;
  logic [3:0]      window = 4'd6;
  logic            run = 1'b1;
  logic            clear = 1'b0;
  logic            locked;
  logic            lol;

  zebrel_lock dut (
    .clk_fb(clk_fb), .rst_n(rst_n), .magnitude(magnitude), .stopped(stopped), .weights(weights),
    .threshold(threshold), .window(window), .run(run), .clear(clear), .locked(locked), .lol(lol)
  );

  always #8 clk_fb = ~clk_fb;

  // Present one decoded comparison per cycle, |e| = 2 m + 1 on each channel
  task automatic present(input logic [3:0][2:0] sizes, input logic [3:0] stops, input int cycles);
    for (int i = 0; i < cycles; i++) begin
      @(negedge clk_fb);
      magnitude = sizes;
      stopped = stops;
    end
  endtask

  // Count the cycles from a saturated capture until locked rises, giving up after a limit
  task automatic cycles_to_lock(input logic [3:0][2:0] sizes, input int limit, output int cycles);
    if (!locked)
      present({3'd7, 3'd7, 3'd7, 3'd7}, 4'b0000, 1);
    cycles = 0;
    while (!locked && cycles < limit) begin
      present(sizes, 4'b0000, 1);
      cycles++;
      @(posedge clk_fb) #1;
    end
  endtask

  task automatic pulse_clear;
    @(negedge clk_fb);
    clear = 1'b1;
    @(negedge clk_fb);
    clear = 1'b0;
  endtask

  int cycles;

  initial begin
    $display("lock: reset");
    rst_n = 1'b1;
    #0.5 rst_n = 1'b0;
    #1;
    check(!locked && !lol, "unlocked and no lol in reset");
    #20 rst_n = 1'b1;

    // Reference weights: N alone, |e| <= 3 for 64 cycles
    $display("lock: 64 cycles within 3 on N");
    cycles_to_lock({3'd7, 3'd7, 3'd7, 3'd1}, 500, cycles);
    check(cycles == 64, $sformatf("locked after %0d cycles, expected 64", cycles));

    // A miss restarts the count
    $display("lock: a cycle outside the threshold restarts the window");
    pulse_clear();
    present({3'd0, 3'd0, 3'd0, 3'd0}, 4'b0000, 40);
    present({3'd0, 3'd0, 3'd0, 3'd2}, 4'b0000, 1);
    cycles_to_lock({3'd0, 3'd0, 3'd0, 3'd0}, 500, cycles);
    check(cycles == 64, $sformatf("locked %0d cycles after a single |e| = 5", cycles));

    // A stopped weighted channel holds lock off, a stopped channel without weight does not
    $display("lock: stopped channels");
    pulse_clear();
    present({3'd0, 3'd0, 3'd0, 3'd0}, 4'b0001, 200);
    @(posedge clk_fb) #1;
    check(!locked, "stopped N holds lock off");
    present({3'd7, 3'd7, 3'd7, 3'd0}, 4'b1110, 100);
    @(posedge clk_fb) #1;
    check(locked, "stopped or saturated channels without weight are ignored");

    // Two channels at +15 and -15 sum to zero but never lock
    $display("lock: N and W at weight 2, saturated in opposite directions");
    pulse_clear();
    weights = 8'b0000_1010;
    present({3'd0, 3'd0, 3'd7, 3'd7}, 4'b0000, 500);
    @(posedge clk_fb) #1;
    check(!locked && !lol, "two saturated channels raise neither locked nor lol");

    // Saturation before the first lock does not count
    check(!lol, "no lol before lock");

    // Eight saturated cycles after lock raise lol, seven do not
    $display("lock: lol after lock");
    cycles_to_lock({3'd0, 3'd0, 3'd1, 3'd0}, 500, cycles);
    check(locked, "N and W within 3 lock");
    present({3'd0, 3'd0, 3'd7, 3'd0}, 4'b0000, 7);
    present({3'd0, 3'd0, 3'd0, 3'd0}, 4'b0000, 1);
    repeat (2) @(posedge clk_fb);
    #1;
    check(locked && !lol, "seven saturated cycles on W keep lock");
    present({3'd0, 3'd0, 3'd7, 3'd0}, 4'b0000, 8);
    present({3'd0, 3'd0, 3'd0, 3'd0}, 4'b0000, 1);
    repeat (2) @(posedge clk_fb);
    #1;
    check(!locked && lol, "eight saturated cycles on W raise lol and clear locked");

    // Lock returns while lol stays
    cycles_to_lock({3'd0, 3'd0, 3'd0, 3'd0}, 500, cycles);
    check(locked && lol, $sformatf("locked rises again after %0d cycles, lol stays", cycles));

    // Clear drops both
    pulse_clear();
    #1;
    check(!locked && !lol, "clear drops locked and lol");

    // A stopped channel after lock raises lol
    $display("lock: stopped channel after lock");
    cycles_to_lock({3'd0, 3'd0, 3'd0, 3'd0}, 500, cycles);
    present({3'd0, 3'd0, 3'd0, 3'd0}, 4'b0010, 8);
    present({3'd0, 3'd0, 3'd0, 3'd0}, 4'b0000, 1);
    repeat (2) @(posedge clk_fb);
    #1;
    check(!locked && lol, "W stopped for eight cycles raises lol");

    // Shortest window and widest threshold
    $display("lock: window 4 cycles, threshold 13");
    pulse_clear();
    weights = 8'hFF;
    window = 4'd2;
    threshold = 4'd13;
    cycles_to_lock({3'd6, 3'd6, 3'd6, 3'd6}, 50, cycles);
    check(cycles == 4, $sformatf("|e| = 13 on all four channels locks after %0d cycles", cycles));
    pulse_clear();
    threshold = 4'd11;
    cycles_to_lock({3'd5, 3'd5, 3'd6, 3'd5}, 50, cycles);
    check(!locked, "|e| = 13 on S is outside threshold 11");

    // Idle while the filter is off
    $display("lock: idle while run is low");
    pulse_clear();
    run = 1'b0;
    present({3'd0, 3'd0, 3'd0, 3'd0}, 4'b0000, 100);
    @(posedge clk_fb) #1;
    check(!locked, "no lock while run is low");
    run = 1'b1;
    cycles_to_lock({3'd0, 3'd0, 3'd0, 3'd0}, 50, cycles);
    check(cycles == 4, $sformatf("lock counts from zero once run rises, %0d cycles", cycles));
    run = 1'b0;
    present({3'd7, 3'd7, 3'd7, 3'd7}, 4'b1111, 50);
    @(posedge clk_fb) #1;
    check(locked && !lol, "saturation while run is low raises no lol");

    finish_test();
  end

endmodule
