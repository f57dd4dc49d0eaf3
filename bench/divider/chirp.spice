* Zebrel retime bench, N = @N@ over a swept clock
.include "header.spice"
.include "cells.spice"
.include "loads.spice"
.include "zebrel_divider.spice"
.param f_start=@F_START@ f_stop=@F_STOP@ settle=@SETTLE@ sweep=@SWEEP@
.param rate={(f_stop-f_start)/sweep}

* Feed the supply through the package, with the node's decoupling
vsupply supply 0 {vdd}
rsupply supply supply_r 1
lsupply supply_r vdd_dut 1n
xdecap vdd_dut 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Hold the clock at the lowest frequency while the divider settles, sweep it linearly in time
* to the highest, and hold it there
* The source is a shaped sine with edges near 100 ps, and the kit inverters square it as before.
vdriver vdd_driver 0 {vdd}
bclock source 0 v={vdd}*(0.5+0.5*tanh(6*sin(6.283185307*(f_start*time
+ +0.5*rate*min(max(time-settle,0),sweep)*min(max(time-settle,0),sweep)
+ +rate*sweep*max(time-settle-sweep,0)))))
rsource source buffer_in 100
xb1 buffer_mid buffer_in vdd_driver vdd_driver sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 buffer_mid buffer_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 tree_fb buffer_mid vdd_driver vdd_driver sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb4 tree_fb buffer_mid 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Set the modulus bits through the logic's drive
vp0 p0_source 0 @P0@
vp1 p1_source 0 @P1@
vp2 p2_source 0 @P2@
xdrive_p0 p0_source p0 zebrel_drive
xdrive_p1 p1_source p1 zebrel_drive
xdrive_p2 p2_source p2 zebrel_drive

* Divide and retime
xdivider vdd_dut 0 tree_fb p0 p1 p2 div_out clk_half zebrel_divider
xretime vdd_dut 0 div_out tree_fb clk_fb zebrel_retime

* Load clk_fb with its net, the channel's a mux on both inputs and a neighbour's b mux
* Load clk_half with the band counter's clock input
cfb_wire clk_fb 0 20f
vload vdd_load 0 {vdd}
xmux_a vdd_load 0 clk_fb clk_fb vdd_load mux_a zebrel_mux
xmux_b vdd_load 0 0 clk_fb vdd_load mux_b zebrel_mux
chalf clk_half 0 10f

.options method=trap klu

.control
set wr_singlescale
set wr_vecnames
set numdgt=16
save v(tree_fb) v(div_out) v(clk_fb)
tran @STEP@ @STOP@ 0 @STEP@
wrdata waves.txt v(tree_fb) v(div_out) v(clk_fb)
.endc
.end
