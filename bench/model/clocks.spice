* Zebrel model fit, divider, retime and reference receiver
.include "header.spice"
.include "cells.spice"
.include "loads.spice"
.include "zebrel_divider.spice"

* Feed each pin through 1 ohm and 1 nH with its own decap
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
xdecap vdd vss zebrel_decap
vsupply_dco supply_dco 0 {vdd}
rsupply_dco supply_dco supply_dco_l 1
lsupply_dco supply_dco_l vdd_dco 1n
xdecap_dco vdd_dco vss zebrel_decap_dco
vground vss 0 0

* Drive the output buffer at 600 MHz with edges of a ring node, through a source resistance
vclock clock_source 0 pulse(0 {vdd} 0.5n 250p 250p @CLOCK_HIGH@ @CLOCK_PERIOD@)
xdrive_clock clock_source osc zebrel_drive
xbuf vdd_dco vss osc tree_fb zebrel_outbuf
xtree tree_fb vss zebrel_tree_load

* Divider and retime from the far end of the tree, modulus through the logic's source resistance
@MODULUS_SOURCES@
xdiv vdd vss tree_fb p0 p1 p2 div_out clk_half zebrel_divider
xretime vdd vss div_out tree_fb clk_fb zebrel_retime

* Load clk_fb with a channel mux, the logic clock root and its wire
xmux_a vdd vss clk_fb clk_fb vdd det_a zebrel_mux
xfb_root_p fb_root clk_fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfb_root_n fb_root clk_fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
cfb_wire clk_fb vss 20f

* Load clk_half with the band counter input and its wire
xhalf_root_p half_root clk_half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xhalf_root_n half_root clk_half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
chalf_wire clk_half vss 10f

* Reference with 3 ns edges through 50 ohm
vref ref_source 0 pulse(0 {vdd} 2n 3n 3n 7n 20n)
rref ref_source ref_in 50
xrx vdd vss ref_in ref_clk zebrel_schmitt

* Load ref_clk with the channel mux, the logic clock root and its wire
xref_mux vdd vss vss ref_clk vdd det_b zebrel_mux
xref_root_p ref_root ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xref_root_n ref_root ref_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
cref_wire ref_clk vss 20f

* Trap at the loop's own step and options
.options method=trap klu reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13

.control
set num_threads=1
save v(tree_fb) v(clk_fb) v(ref_in) v(ref_clk)
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata waves.txt v(tree_fb) v(clk_fb) v(ref_in) v(ref_clk)
.endc
.end
