* Zebrel DCO point, @TITLE@
.include "header.spice"
.include "cells.spice"
.include "loads.spice"

* Feed each pin through 1 ohm and 1 nH, as in the loop, with its own decap
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
xdecap vdd 0 zebrel_decap
vsupply_dco supply_dco 0 {vdd}
rsupply_dco supply_dco supply_dco_l 1
lsupply_dco supply_dco_l vdd_dco 1n
xdecap_dco vdd_dco 0 zebrel_decap_dco

* Hold the ring until 0.2 ns, and every enable at its level, through the logic's drive
* en and the enables that are high take the logic's high level from vlogic, which a run can move.
vlogic logic_high 0 {vdd}
ven en_source logic_high pwl(0 {-vdd} 0.2n {-vdd} 0.3n 0)
xdrive_en en_source dco_en zebrel_drive
@ENABLES@

* Oscillator, output buffer and the local tree at its far end
xdco vdd_dco 0 dco_en cen0 cen1 cen2 cen3 cen4 cen5 cen6 cen7 cen8 cen9 cen10 cen11 cen12 cen13 cen14
+ cen15 cen16 cen17 cen18 cen19 cen20 cen21 cen22 cen23 cen24 cen25 cen26 cen27 cen28 cen29 cen30
+ cen31 cen32 cen33 cen34 cen35 cen36 cen37 cen38 cen39 cen40 cen41 cen42 cen43 cen44 cen45 cen46
+ cen47 cen48 cen49 cen50 cen51 cen52 cen53 cen54 cen55 cen56 cen57 cen58 cen59 cen60 cen61 cen62
+ cenb0 cenb1 cenb2 cenb3 cenb4 cenb5 cenb6 cenb7 cenb8 cenb9 cenb10 cenb11 cenb12 cenb13 cenb14
+ cenb15 cenb16 cenb17 cenb18 cenb19 cenb20 cenb21 cenb22 cenb23 cenb24 cenb25 cenb26 cenb27 cenb28
+ cenb29 cenb30 cenb31 cenb32 cenb33 cenb34 cenb35 cenb36 cenb37 cenb38 cenb39 cenb40 cenb41 cenb42
+ cenb43 cenb44 cenb45 cenb46 cenb47 cenb48 cenb49 cenb50 cenb51 cenb52 cenb53 cenb54 cenb55 cenb56
+ cenb57 cenb58 cenb59 cenb60 cenb61 cenb62 fen0 fen1 fen2 fen3 fen4 fen5 fen6 fen7 fen8 fen9 fen10
+ fen11 fen12 fen13 fen14 fen15 fen16 fen17 fen18 fen19 fen20 fen21 fen22 fen23 fen24 fen25 fen26
+ fen27 fen28 fen29 fen30 fen31 fen32 fen33 fen34 fen35 fen36 fen37 fen38 fen39 fen40 fen41 fen42
+ fen43 fen44 fen45 fen46 fen47 fen48 fen49 fen50 fen51 fen52 fen53 fen54 fen55 fen56 fen57 fen58
+ fen59 fen60 fen61 fen62 fenb0 fenb1 fenb2 fenb3 fenb4 fenb5 fenb6 fenb7 fenb8 fenb9 fenb10 fenb11
+ fenb12 fenb13 fenb14 fenb15 fenb16 fenb17 fenb18 fenb19 fenb20 fenb21 fenb22 fenb23 fenb24 fenb25
+ fenb26 fenb27 fenb28 fenb29 fenb30 fenb31 fenb32 fenb33 fenb34 fenb35 fenb36 fenb37 fenb38 fenb39
+ fenb40 fenb41 fenb42 fenb43 fenb44 fenb45 fenb46 fenb47 fenb48 fenb49 fenb50 fenb51 fenb52 fenb53
+ fenb54 fenb55 fenb56 fenb57 fenb58 fenb59 fenb60 fenb61 fenb62 osc zebrel_dco
xbuf vdd_dco 0 osc clk_out zebrel_outbuf
xtree clk_out 0 zebrel_tree_load

@FEEDBACK@

* Trap with the loop's solver options, since the step and the options move a ring's simulated frequency
.options method=trap klu reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13

.control
@ANALYSIS@
.endc
.end
