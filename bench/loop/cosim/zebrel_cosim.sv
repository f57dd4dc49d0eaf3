// Node logic for d_cosim
//
// Positions in the d_cosim instance, input vector:
//   0 rst_n, 1 ref_clk, 2 clk_fb, 3 clk_half, 4 bb (channel N), 5 toggle (channel N),
//   6 to 13 t0 to t7 (channel N), 14 mesh_locked, 15 we, 16 to 19 addr[0] to addr[3],
//   20 to 35 wdata[0] to wdata[15]
// Output vector:
//   0 to 62 coarse_en[0] to [62], 63 to 125 coarse_enb, 126 to 188 fine_en, 189 to 251 fine_enb,
//   252 to 254 div_p[0] to [2], 255 dco_en, 256 ref_node, 257 locked, 258 lol, 259 cal_fail,
//   260 bad_write, 261 to 276 rdata[0] to rdata[15]
module zebrel_cosim #(
  parameter int PRESET_COARSE   = 32,
  parameter int PRESET_FINE     = 32768,
  parameter int N               = 12,
  parameter int MODE            = 0,
  parameter int WARM_START      = 1,
  parameter int REGISTER_11     = 32'h8078
) (
  input  logic [17:0] din_0,
  input  logic [17:0] din_1,
  output logic [27:0] dout_0,
  output logic [27:0] dout_1,
  output logic [27:0] dout_2,
  output logic [27:0] dout_3,
  output logic [27:0] dout_4,
  output logic [27:0] dout_5,
  output logic [27:0] dout_6,
  output logic [27:0] dout_7,
  output logic [27:0] dout_8,
  output logic [24:0] dout_9
);

  logic [35:0]  din;
  logic [276:0] dout;

  // The shim sends instance position 0 to a port's top bit, so reverse every port to make position k bit k.
  // It also handles at most 32 bits a port, so the vectors travel in ports of 18, 25 and 28 bits. Verilator
  // stores every port of 17 to 32 bits as a 32-bit word and so keeps them in declaration order.
  assign din[17:0]  = {<<{din_0}};
  assign din[35:18] = {<<{din_1}};
  assign dout_0     = {<<{dout[27:0]}};
  assign dout_1     = {<<{dout[55:28]}};
  assign dout_2     = {<<{dout[83:56]}};
  assign dout_3     = {<<{dout[111:84]}};
  assign dout_4     = {<<{dout[139:112]}};
  assign dout_5     = {<<{dout[167:140]}};
  assign dout_6     = {<<{dout[195:168]}};
  assign dout_7     = {<<{dout[223:196]}};
  assign dout_8     = {<<{dout[251:224]}};
  assign dout_9     = {<<{dout[276:252]}};

  // Set the d_cosim delay to 10 to 100 ps, because outputs change one delay after the input that caused them
  // and the default is 1 ns.
  // d_cosim holds every output at 0 through the operating point. With rst_n low from time 0, the reset
  // takes effect at the first evaluation (build.sh), so the preset codes appear one delay after time 0.

  // Logic with channels W, S and E idle at weight 0. A warm start reads FINE_PER_COARSE and the gain scale
  // from register 11, so its reset value must be the word that a cold start at the corner would measure.
  zebrel_logic #(
    .MODE(2'(MODE)), .WARM_START(1'(WARM_START)), .DIVIDE(4'(N)), .PRESET_COARSE(6'(PRESET_COARSE)),
    .PRESET_FINE(16'(PRESET_FINE)), .FINE_PER_COARSE(REGISTER_11[7:0]), .GAIN_SCALE(REGISTER_11[15:8])
  ) logic_core (
    .ref_clk(din[1]), .clk_fb(din[2]), .clk_half(din[3]), .rst_n(din[0]),
    .bb({3'b000, din[4]}), .toggle({3'b000, din[5]}), .tdc_n(din[13:6]), .tdc_w(8'd0),
    .tdc_s(8'd0), .tdc_e(8'd0), .mesh_locked(din[14]), .we(din[15]), .addr(din[19:16]),
    .wdata(din[35:20]), .rdata(dout[276:261]),
    .coarse_en(dout[62:0]), .coarse_enb(dout[125:63]), .fine_en(dout[188:126]),
    .fine_enb(dout[251:189]), .div_p(dout[254:252]), .dco_en(dout[255]), .ref_node(dout[256]),
    .locked(dout[257]), .lol(dout[258]), .cal_fail(dout[259]), .bad_write(dout[260]),
    // verilator lint_off PINCONNECTEMPTY
    // The single-node core has no link driver
    .link_en()
    // verilator lint_on PINCONNECTEMPTY
  );

endmodule
