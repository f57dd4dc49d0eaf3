* Zebrel model fit, divider, retime and reference receiver
.include "header.spice"
.include "cells.spice"
.include "loads.spice"
.include "zebrel_divider.spice"
.include "kit_cells.spice"
.include "logic_cells.spice"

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

* Load clk_fb with a channel mux
xmux_a vdd vss clk_fb clk_fb vdd det_a zebrel_mux

* Reference with 3 ns edges through 50 ohm
vref ref_source 0 pulse(0 {vdd} 2n 3n 3n 7n 20n)
rref ref_source ref_in 50
xrx vdd vss ref_in ref_clk zebrel_schmitt

* Load ref_clk with the channel mux
xref_mux vdd vss vss ref_clk vdd det_b zebrel_mux

* Load the clocks as the loop does, with the logic's clock charge from vdd
* The logic's clock trees draw their charge at every clk_fb and ref_clk edge, so the divider's and
* receiver's delays are taken under the logic's own droop. A detector here would more than double
* the run's CPU, so the capture loads on its output nets are tied low instead.
rtie_bb bb vss 1k
rtie_t0 t0 vss 1k
rtie_t1 t1 vss 1k
rtie_t2 t2 vss 1k
rtie_t3 t3 vss 1k
rtie_t4 t4 vss 1k
rtie_t5 t5 vss 1k
rtie_t6 t6 vss 1k
rtie_t7 t7 vss 1k
rtie_toggle toggle vss 1k
vreset rst_n 0 pwl(0 0 1n 0 1.1n {vdd})
.include "logic_flops.spice"
.include "logic_loads.spice"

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
