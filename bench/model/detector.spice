* Zebrel model fit, detector channel, @PASS@
.include "header.spice"
.include "cells.spice"
.include "loads.spice"
.include "zebrel_detector.spice"
.include "kit_cells.spice"
.include "logic_cells.spice"

* Supply through 1 ohm and 1 nH
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
vground vss 0 0
xdecap vdd vss zebrel_decap

* Drive clk_fb and ref_clk through the logic's source resistance
* Both inputs come from sources with 100 ps edges, so that the delay between them can be set for
* each comparison.
@SOURCE_A@
@SOURCE_B@
xdrive_a a_source clk_fb zebrel_drive
xdrive_b b_source ref_clk zebrel_drive

* Release the reset of the logic's flops after the first nanosecond
vreset rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

* Pass both through the channel muxes as the core does, with ref_node high
xmux_a vdd vss clk_fb clk_fb vdd det_a zebrel_mux
xmux_b vdd vss vss ref_clk vdd det_b zebrel_mux

* Compare
xdet vdd vss det_a det_b bb t0 t1 t2 t3 t4 t5 t6 t7 toggle zebrel_detector

* Load the outputs and clocks as the loop does, with the logic's clock charge from vdd
* The logic's clock trees switch at the fit's own clk_fb and reference edges, so each comparison
* sees the droop that the loop's comparison sees. The fit has no divider, so clk_half is tied low.
rhalf_tie clk_half vss 1k
.include "logic_flops.spice"
.include "logic_loads.spice"

* Trap at the loop's own step and options
.options method=trap klu reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13

* Save the last tap of the TDC line and vdd too, to check that both settle between comparisons
.control
set num_threads=1
save v(clk_fb) v(ref_clk) v(det_a) v(det_b) v(bb) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(toggle) v(xdet.xtdc.tap7) v(vdd)
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata waves.txt v(clk_fb) v(ref_clk) v(det_a) v(det_b) v(bb) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(toggle) v(xdet.xtdc.tap7) v(vdd)
.endc
.end
