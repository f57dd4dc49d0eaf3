* Zebrel closed loop at @CORNER@, N = @DIVIDE@, @RUN@ run
.include "header.spice"
* The stand-ins come first, because ngspice keeps the first definition of a subcircuit.
.include "standin.spice"
.include "cells.spice"
.include "zebrel_divider.spice"
.include "zebrel_detector.spice"
.include "zebrel_core.spice"
.include "kit_cells.spice"
.include "loads.spice"

* Feed each pin through its own 1 ohm and 1 nH, vdd for the logic and the core's blocks, vdd_dco for
* the oscillator and its output buffer
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
vsupply_dco supply_dco 0 {vdd}
rsupply_dco supply_dco supply_dco_l 1
lsupply_dco supply_dco_l vdd_dco 1n
vground vss 0 0

* Reference with 3 ns edges through 50 ohm
* The run moves it into place before the first counted comparison (see the control block).
vref ref_source 0 pulse(0 {vdd} @DELAY@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
rref ref_source ref_in 50

* Reset released after the first nanosecond
vreset rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

* Node with channel N on the reference
xcore vdd vdd_dco vss ref_in ref_node vss dco_en p0 p1 p2 cen0 cen1 cen2 cen3 cen4 cen5 cen6 cen7
+ cen8 cen9 cen10 cen11 cen12 cen13 cen14 cen15 cen16 cen17 cen18 cen19 cen20 cen21 cen22 cen23
+ cen24 cen25 cen26 cen27 cen28 cen29 cen30 cen31 cen32 cen33 cen34 cen35 cen36 cen37 cen38 cen39
+ cen40 cen41 cen42 cen43 cen44 cen45 cen46 cen47 cen48 cen49 cen50 cen51 cen52 cen53 cen54 cen55
+ cen56 cen57 cen58 cen59 cen60 cen61 cen62 cenb0 cenb1 cenb2 cenb3 cenb4 cenb5 cenb6 cenb7 cenb8
+ cenb9 cenb10 cenb11 cenb12 cenb13 cenb14 cenb15 cenb16 cenb17 cenb18 cenb19 cenb20 cenb21 cenb22
+ cenb23 cenb24 cenb25 cenb26 cenb27 cenb28 cenb29 cenb30 cenb31 cenb32 cenb33 cenb34 cenb35 cenb36
+ cenb37 cenb38 cenb39 cenb40 cenb41 cenb42 cenb43 cenb44 cenb45 cenb46 cenb47 cenb48 cenb49 cenb50
+ cenb51 cenb52 cenb53 cenb54 cenb55 cenb56 cenb57 cenb58 cenb59 cenb60 cenb61 cenb62 fen0 fen1 fen2
+ fen3 fen4 fen5 fen6 fen7 fen8 fen9 fen10 fen11 fen12 fen13 fen14 fen15 fen16 fen17 fen18 fen19
+ fen20 fen21 fen22 fen23 fen24 fen25 fen26 fen27 fen28 fen29 fen30 fen31 fen32 fen33 fen34 fen35
+ fen36 fen37 fen38 fen39 fen40 fen41 fen42 fen43 fen44 fen45 fen46 fen47 fen48 fen49 fen50 fen51
+ fen52 fen53 fen54 fen55 fen56 fen57 fen58 fen59 fen60 fen61 fen62 fenb0 fenb1 fenb2 fenb3 fenb4
+ fenb5 fenb6 fenb7 fenb8 fenb9 fenb10 fenb11 fenb12 fenb13 fenb14 fenb15 fenb16 fenb17 fenb18
+ fenb19 fenb20 fenb21 fenb22 fenb23 fenb24 fenb25 fenb26 fenb27 fenb28 fenb29 fenb30 fenb31 fenb32
+ fenb33 fenb34 fenb35 fenb36 fenb37 fenb38 fenb39 fenb40 fenb41 fenb42 fenb43 fenb44 fenb45 fenb46
+ fenb47 fenb48 fenb49 fenb50 fenb51 fenb52 fenb53 fenb54 fenb55 fenb56 fenb57 fenb58 fenb59 fenb60
+ fenb61 fenb62 clk_out clk_out clk_fb clk_half ref_clk bb t0 t1 t2 t3 t4 t5 t6 t7 toggle
+ zebrel_core

* Local clock tree, and the logic's loads with its clock charge from vdd
xtree clk_out vss zebrel_tree_load
.include "logic_flops.spice"
.include "logic_cells.spice"
.include "logic_loads.spice"

* Logic through d_cosim, with the source resistance of its drivers
* One bridge per output, since a single bridge line this wide does not parse. The register bus
* and mesh_locked are tied low, and the status flags drive bare nodes that are only saved.
@LOGIC@
atie low_d tie_low
.model tie_low d_pulldown
.model to_logic adc_bridge(in_low={vdd/2 - 0.01} in_high={vdd/2 + 0.01} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model logic d_cosim(simulation="@LIBRARY@" delay=300p)

* KLU and a looser charge and current floor cut the loop's CPU time by half against the defaults.
.options method=trap klu reltol=@RELTOL@ vntol=1e-5 abstol=1e-10 chgtol=1e-13

.control
set num_threads=1
save @SAVE@
@WATCH@
stop when time > @PLACE_AT@
tran @STEP@ @STOP@ 0 @STEP@

* Place the reference
* The clk_fb period (over two cycles, since the sigma-delta alternates codes) and the latency from
* the reference source to det_b come from the run so far. The new delay puts det_b the start error
* before a later clk_fb edge, the first that falls after the stop, while the old reference is low,
* so the reference keeps its level and only one of its cycles is longer.
meas tran a_last when v(xcore.det_a)=@MIDDLE@ rise=last
let a_limit = a_last - 1.5 * @PERIOD@
meas tran a_before when v(xcore.det_a)=@MIDDLE@ rise=last to=$&a_limit
meas tran b_last when v(xcore.det_b)=@MIDDLE@ rise=last
let clk_period = (a_last - a_before) / 2
let latency = b_last - (@DELAY@ + floor((b_last - @DELAY@) / @PERIOD@) * @PERIOD@)
let placed = a_last - @START_ERROR@ - latency
let placed = placed + ceil((@PLACE_AT@ + @LEAD@ - placed) / clk_period) * clk_period
echo "placed_delay = $&placed"
echo "placed_latency = $&latency"
echo "placed_clk_period = $&clk_period"
alter @vref[pulse] = [ 0 @VDD@ $&placed @EDGE@ @EDGE@ @HIGH@ @PERIOD@ ]
delete all
resume

set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt @SAVE@
@CHECK@
.endc
.end
