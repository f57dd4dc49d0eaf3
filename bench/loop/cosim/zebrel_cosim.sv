// Node logic for d_cosim
module zebrel_cosim #(
  parameter int PRESET_COARSE = 32,
  parameter int PRESET_FINE   = 32768,
  parameter int N             = 12
) (
  input  logic [11:0] din_pins,
  output logic [28:0] dout_0,
  output logic [28:0] dout_1,
  output logic [28:0] dout_2,
  output logic [28:0] dout_3,
  output logic [28:0] dout_4,
  output logic [28:0] dout_5,
  output logic [28:0] dout_6,
  output logic [28:0] dout_7,
  output logic [24:0] dout_8
);

  logic [11:0]  din;
  logic [256:0] dout;
  logic         rst_n;

  // The shim sends instance position 0 to a port's top bit, so reverse every port to make position k bit k.
  // It also handles at most 32 bits a port, so the 257 outputs leave in nine ports of 25 and 29 bits. Verilator stores all of them as 32-bit words and so keeps them in declaration order.
  assign din    = {<<{din_pins}};
  assign dout_0 = {<<{dout[28:0]}};
  assign dout_1 = {<<{dout[57:29]}};
  assign dout_2 = {<<{dout[86:58]}};
  assign dout_3 = {<<{dout[115:87]}};
  assign dout_4 = {<<{dout[144:116]}};
  assign dout_5 = {<<{dout[173:145]}};
  assign dout_6 = {<<{dout[202:174]}};
  assign dout_7 = {<<{dout[231:203]}};
  assign dout_8 = {<<{dout[256:232]}};

  // Set the d_cosim delay to 10 to 100 ps, because outputs change one delay after the input that caused them and the default is 1 ns.
  // d_cosim holds every output at 0 through the operating point. With din[0] low from time 0, build.sh makes Verilator apply the reset at its first evaluation, so the preset codes appear one delay after time 0.
  assign rst_n = din[0];

  // Logic with channels W, S and E idle at weight 0
  zebrel_logic #(
    .DIVIDE(4'(N)), .PRESET_COARSE(6'(PRESET_COARSE)), .PRESET_FINE(16'(PRESET_FINE))
  ) logic_core (
    .ref_clk(din[1]), .clk_fb(din[2]), .rst_n(rst_n),
    .bb({3'b000, din[3]}), .tdc_n(din[11:4]), .tdc_w(8'd0), .tdc_s(8'd0), .tdc_e(8'd0),
    .addr(4'd0), .wdata(16'd0), .we(1'b0),
    .coarse_en(dout[62:0]), .coarse_enb(dout[125:63]), .fine_en(dout[188:126]),
    .fine_enb(dout[251:189]), .div_p(dout[254:252]), .dco_en(dout[255]), .ref_node(dout[256]),
    /* verilator lint_off PINCONNECTEMPTY */
    .rdata(), .bad_write()
    /* verilator lint_on PINCONNECTEMPTY */
  );

endmodule
