* Zebrel logic flops, written by bench/loop/count_flops from the netlist of `make logic-flops`
* Flip-flops of the synthesised zebrel_logic by clock and edge
.param flops_clk_fb_rise=1184
.param flops_clk_fb_fall=299
.param flops_ref_clk_rise=678
.param flops_ref_clk_fall=0
.param flops_clk_half_rise=33
.param flops_clk_half_fall=0
