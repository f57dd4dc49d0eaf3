// Apply handshake testbench
`timescale 1ns/1fs
module tb_apply;
  `include "checks.svh"

  localparam int BITS = 60;

  logic            ref_clk = 1'b0;
  logic            clk_fb = 1'b0;
  logic            rst_n;
  logic            ref_rst_n;
  logic            fb_rst_n;
  logic [BITS-1:0] wanted = '0;
  logic            load_request = 1'b0;
  logic [5:0]      request_coarse = '0;
  logic [15:0]     request_fine = '0;
  logic            clear_request = 1'b0;
  logic            hold = 1'b1;
  logic            busy;
  logic            load_done;
  logic [BITS-1:0] staged;
  logic            staged_load;
  logic [5:0]      staged_coarse;
  logic [15:0]     staged_fine;
  logic            staged_clear;
  logic            apply;

  zebrel_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  zebrel_reset_sync fb_reset (.clk(clk_fb), .rst_n(rst_n), .rst_sync_n(fb_rst_n));

  zebrel_apply #(.CONFIG_BITS(BITS)) dut (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .clk_fb(clk_fb), .fb_rst_n(fb_rst_n), .wanted(wanted),
    .load_request(load_request), .request_coarse(request_coarse), .request_fine(request_fine),
    .clear_request(clear_request), .hold(hold), .busy(busy), .load_done(load_done), .staged(staged),
    .staged_load(staged_load), .staged_coarse(staged_coarse), .staged_fine(staged_fine),
    .staged_clear(staged_clear), .apply(apply)
  );

  // Reference at 50 MHz. clk_fb has the DCO-cycle duty of N at 600 MHz (high H, low L cycles) and a period
  // stretched by a small ratio, so its phase walks against the reference.
  real high_time = 10.0;
  real low_time = 10.0;
  bit  fb_running = 1'b1;

  always #10 ref_clk = ~ref_clk;
  initial begin
    #4.1;
    forever begin
      wait (fb_running);
      clk_fb = 1'b1;
      #(high_time);
      clk_fb = 1'b0;
      #(low_time);
    end
  end

  int high_cycles [9:15] = '{4, 5, 6, 6, 7, 8, 9};

  task automatic set_divide(input int n, input real stretch);
    high_time = high_cycles[n] / 0.6 * stretch;
    low_time = (n - high_cycles[n]) / 0.6 * stretch;
  endtask

  // Shadow copies as zebrel_fb keeps them, and a log of the pulses
  logic [BITS-1:0] shadow;
  logic [5:0]      shadow_coarse;
  logic [15:0]     shadow_fine;
  int              applies = 0;
  int              loads = 0;
  int              clears = 0;
  int              long_pulses = 0;
  int              moved_while_busy = 0;
  int              load_dones = 0;
  int              early_dones = 0;

  always @(posedge clk_fb)
    if (apply) begin
      shadow <= staged;
      applies++;
      if (staged_load) begin
        shadow_coarse <= staged_coarse;
        shadow_fine <= staged_fine;
        loads++;
      end
      clears += int'(staged_clear);
    end

  // A pulse lasts one cycle
  always @(negedge clk_fb)
    if (apply) begin
      @(posedge clk_fb) #0.01;
      if (apply)
        long_pulses++;
    end

  // Staged values move only when no apply is in flight
  always @(posedge ref_clk) begin
    logic [BITS+23:0] previous;
    logic             was_busy;
    previous = {staged, staged_load, staged_coarse, staged_fine, staged_clear};
    was_busy = busy;
    #0.01;
    if (was_busy && previous != {staged, staged_load, staged_coarse, staged_fine, staged_clear})
      moved_while_busy++;
  end

  // A finished load has reached the shadows
  always @(posedge ref_clk)
    if (load_done) begin
      load_dones++;
      if (shadow_coarse != request_coarse || shadow_fine != request_fine)
        early_dones++;
    end

  task automatic settle;
    repeat (2) @(posedge ref_clk);
    wait (!busy);
    repeat (12) @(posedge ref_clk);
  endtask

  task automatic load(input logic [5:0] coarse, input logic [15:0] fine);
    @(posedge ref_clk) #1;
    {load_request, request_coarse, request_fine} = {1'b1, coarse, fine};
    @(posedge ref_clk) #1;
    load_request = 1'b0;
  endtask

  int          seed = 5;
  int          last_applies;
  int          last_loads;
  int          changes;
  int          done_cycles;
  logic [BITS-1:0] value;

  initial begin
    rst_n = 1'b0;
    #30 rst_n = 1'b1;

    // Nothing leaves while held
    $display("apply: hold");
    @(posedge ref_clk) #1;
    wanted = 60'h123456789ABCDEF;
    repeat (50) @(posedge ref_clk);
    check(applies == 0 && !busy, $sformatf("no apply while held, %0d seen", applies));
    hold = 1'b0;
    settle();
    check(applies == 1 && shadow == wanted, $sformatf("one apply after the hold, %0d seen", applies));

    // Changes at every offset from a clk_fb edge, for N = 9, 12 and 15
    for (int n = 9; n <= 15; n += 3) begin
      $display("apply: wanted changes at every offset, N = %0d", n);
      set_divide(n, 1.0 + 0.37 / (n / 0.6));
      last_applies = applies;
      changes = 0;
      for (int k = 0; k < 160; k++) begin
        @(posedge ref_clk) #1;
        value = {$urandom(seed), $urandom(seed)};
        wanted = value;
        changes++;
        repeat ($urandom(seed) % 12) @(posedge ref_clk);
      end
      settle();
      check(shadow == wanted, $sformatf("N = %0d: shadows hold the last wanted value", n));
      check(applies - last_applies <= changes && applies - last_applies > changes / 4,
            $sformatf("N = %0d: %0d applies for %0d changes", n, applies - last_applies, changes));
    end
    set_divide(12, 1.0);
    check(long_pulses == 0, $sformatf("every apply pulse lasts one clk_fb cycle, %0d longer", long_pulses));
    check(moved_while_busy == 0, $sformatf("staged values held while busy, %0d moves", moved_while_busy));

    // A load and a change leave in one apply, and load_done follows the shadows
    $display("apply: load with a change");
    last_applies = applies;
    last_loads = loads;
    @(posedge ref_clk) #1;
    wanted = ~wanted;
    {load_request, request_coarse, request_fine} = {1'b1, 6'd17, 16'h4321};
    @(posedge ref_clk) #1;
    load_request = 1'b0;
    settle();
    check(applies - last_applies == 1 && loads - last_loads == 1 && shadow == wanted,
          $sformatf("load and change in %0d applies", applies - last_applies));
    check(shadow_coarse == 6'd17 && shadow_fine == 16'h4321 && load_dones == 1,
          $sformatf("codes 17 and 4321 loaded, %0d load_done", load_dones));

    // A second load during an apply waits, and only the last is reported
    $display("apply: load during an apply");
    @(posedge ref_clk) #1;
    wanted = ~wanted;
    @(posedge ref_clk) #1;
    wait (busy);
    load(6'd40, 16'h1111);
    load(6'd41, 16'h2222);
    settle();
    check(shadow_coarse == 6'd41 && shadow_fine == 16'h2222 && load_dones == 2,
          $sformatf("latest codes loaded, %0d load_done in all", load_dones));
    check(early_dones == 0, "load_done only after the shadows hold the codes");

    // Clear travels with its own apply
    $display("apply: clear");
    @(posedge ref_clk) #1;
    clear_request = 1'b1;
    @(posedge ref_clk) #1;
    clear_request = 1'b0;
    settle();
    check(clears == 1, $sformatf("one clear applied, %0d seen", clears));

    // A stopped clk_fb keeps the apply in flight until it runs again
    $display("apply: clk_fb stopped");
    wait (!clk_fb);
    fb_running = 1'b0;
    last_applies = applies;
    load(6'd5, 16'h0400);
    done_cycles = 0;
    repeat (200) begin
      @(posedge ref_clk);
      done_cycles += int'(load_done);
    end
    check(busy && done_cycles == 0 && applies == last_applies, "no acknowledgement while clk_fb stops");
    fb_running = 1'b1;
    settle();
    check(shadow_coarse == 6'd5 && shadow_fine == 16'h0400 && load_dones == 3,
          "load completes once clk_fb runs");

    finish_test();
  end

endmodule
