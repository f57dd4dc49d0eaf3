// Capture and decode testbench
`timescale 1ns/1ps
module tb_capture;
  `include "checks.svh"

  logic            clk_fb = 1'b1;
  logic            rst_n;
  logic [3:0]      bb = '0;
  logic [3:0][7:0] tdc = '0;
  logic            valid;
  logic [3:0][4:0] error;

  zebrel_capture dut (.clk_fb(clk_fb), .rst_n(rst_n), .bb(bb), .tdc(tdc), .valid(valid), .error(error));

  always #10 clk_fb = ~clk_fb;

  function automatic int expected(input bit sign, input int taps);
    int magnitude;
    magnitude = 2 * ((taps > 7) ? 7 : taps) + 1;
    return sign ? magnitude : -magnitude;
  endfunction

  initial begin
    $display("capture: reset and first capture");
    rst_n = 1'b0;
    #25 rst_n = 1'b1;
    check(valid == 1'b0, "valid low before the first falling edge");
    @(negedge clk_fb) #1;
    check(valid == 1'b1, "valid high after the first falling edge");

    // Walk every channel, sign and tap count
    $display("capture: decode table on channels N, W, S and E");
    for (int channel = 0; channel < 4; channel++)
      for (int sign = 0; sign < 2; sign++)
        for (int taps = 0; taps <= 8; taps++) begin
          @(posedge clk_fb) #1;
          bb = 4'b0101;
          tdc = {4{8'hA5}};
          bb[channel] = sign[0];
          tdc[channel] = 8'((16'd1 << taps) - 16'd1);
          @(negedge clk_fb) #1;
          check($signed(error[channel]) == expected(sign[0], taps),
                $sformatf("channel %0d bb %0d m %0d gives %0d, expected %0d", channel, sign, taps,
                          $signed(error[channel]), expected(sign[0], taps)));
        end

    // Count taps even with a bubble in the thermometer
    $display("capture: tap count with a bubble");
    @(posedge clk_fb) #1;
    bb = 4'b0001;
    tdc[0] = 8'b0000_1011;
    @(negedge clk_fb) #1;
    check($signed(error[0]) == 7, "bubbled code with three ones gives +7");

    // Hold the capture through the rising edge
    $display("capture: sampling edge");
    bb = 4'b0001;
    tdc[0] = 8'h00;
    @(negedge clk_fb) #1;
    check($signed(error[0]) == 1, "captured +1");
    bb = 4'b0000;
    tdc[0] = 8'hFF;
    @(posedge clk_fb) #1;
    check($signed(error[0]) == 1, "rising edge leaves the capture alone");
    @(negedge clk_fb) #1;
    check($signed(error[0]) == -15, "falling edge takes the new value");

    finish_test();
  end

endmodule
