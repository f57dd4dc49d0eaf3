* Zebrel model fit, detector channel, @PASS@
.include "header.spice"
.include "cells.spice"
.include "loads.spice"
.include "zebrel_detector.spice"

* Supply through 1 ohm and 1 nH
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
vground vss 0 0
xdecap vdd vss zebrel_decap

* Drive clk_fb and the channel input through the logic's source resistance
* Both inputs come from sources with 100 ps edges, so that the delay between them can be set for
* each comparison.
@SOURCE_A@
@SOURCE_B@
xdrive_a a_source clk_fb zebrel_drive
xdrive_b b_source channel_in zebrel_drive
cclk_fb_wire clk_fb vss 20f
cchannel_wire channel_in vss 20f

* Pass both through the channel muxes as the core does, with ref_node high
xmux_a vdd vss clk_fb clk_fb vdd det_a zebrel_mux
xmux_b vdd vss vss channel_in vdd det_b zebrel_mux

* Compare
xdet vdd vss det_a det_b bb t0 t1 t2 t3 t4 t5 t6 t7 toggle zebrel_detector

* Load every output with a logic input and its wire
xload_bb_p load_bb bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_bb_n load_bb bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
cwire_bb bb vss 5f
xload_t0_p load_t0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t0_n load_t0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
cwire_t0 t0 vss 5f
xload_t1_p load_t1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t1_n load_t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
cwire_t1 t1 vss 5f
xload_t2_p load_t2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t2_n load_t2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
cwire_t2 t2 vss 5f
xload_t3_p load_t3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t3_n load_t3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
cwire_t3 t3 vss 5f
xload_t4_p load_t4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t4_n load_t4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
cwire_t4 t4 vss 5f
xload_t5_p load_t5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t5_n load_t5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
cwire_t5 t5 vss 5f
xload_t6_p load_t6 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t6_n load_t6 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
cwire_t6 t6 vss 5f
xload_t7_p load_t7 t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t7_n load_t7 t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
cwire_t7 t7 vss 5f
xload_toggle_p load_toggle toggle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_toggle_n load_toggle toggle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
cwire_toggle toggle vss 5f

* Trap at the loop's own step and options
.options method=trap klu reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13

* Save the last tap of the TDC line too, to check that the line clears between comparisons
.control
set num_threads=1
save v(clk_fb) v(channel_in) v(det_a) v(det_b) v(bb) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(toggle) v(xdet.xtdc.tap7)
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata waves.txt v(clk_fb) v(channel_in) v(det_a) v(det_b) v(bb) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(toggle) v(xdet.xtdc.tap7)
.endc
.end
