// Error combiner testbench
`timescale 1ns/1ps
module tb_combiner;
  `include "checks.svh"

  logic [3:0][7:0] weighted = '0;
  logic [8:0]      combined;

  zebrel_combiner dut (.weighted(weighted), .combined(combined));

  // Present four weighted channels as the capture registers them, and compare in quarter units
  task automatic try(input int n, input int w, input int s, input int e);
    weighted = {8'(e), 8'(s), 8'(w), 8'(n)};
    #1;
    check($signed(combined) == n + w + s + e,
          $sformatf("weighted %0d %0d %0d %0d gives %0d/4, expected %0d/4", n, w, s, e, $signed(combined),
                    n + w + s + e));
  endtask

  int seed = 7;
  int value [4];
  int weights [4] = '{0, 1, 2, 4};

  initial begin
    // Both ends of the range
    $display("combiner: extremes");
    try(60, 60, 60, 60);
    check($signed(combined) == 240, "four channels at weight 4 and +15 give 60.0");
    try(-60, -60, -60, -60);
    check($signed(combined) == -240, "four channels at weight 4 and -15 give -60.0");
    try(30, -30, 1, -1);
    check(combined == '0, "+15 and -15 at weight 2 cancel");

    // Random weighted odd errors
    $display("combiner: 400 random cases");
    for (int i = 0; i < 400; i++) begin
      for (int k = 0; k < 4; k++)
        value[k] = (2 * int'($urandom(seed) % 16) - 15) * weights[$urandom(seed) % 4];
      try(value[0], value[1], value[2], value[3]);
    end

    finish_test();
  end

endmodule
