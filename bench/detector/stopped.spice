* Zebrel detector bench, b input stopped
.include "header.spice"
.include "cells.spice"
.include "zebrel_detector.spice"

* Feed the supply through the package
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
vground vss 0 0

* Let b lead a by 150 ps for three cycles, then hold b @LEVEL@
va a_source 0 pulse(0 {vdd} 2.15n 100p 100p 6.567n 20n)
ra a_source a_in 200
vb b_source 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0
+ @B_TAIL@)
rb b_source b_in 200

* Pass both inputs through their muxes as in the core, reference selected
xmux_a vdd vss a_in a_in vdd det_a zebrel_mux
xmux_b vdd vss vss b_in vdd det_b zebrel_mux
xdet vdd vss det_a det_b bb t0 t1 t2 t3 t4 t5 t6 t7 toggle zebrel_detector

* Load each output with about one logic input
cbb bb vss 5f
ct0 t0 vss 5f
ct1 t1 vss 5f
ct2 t2 vss 5f
ct3 t3 vss 5f
ct4 t4 vss 5f
ct5 t5 vss 5f
ct6 t6 vss 5f
ct7 t7 vss 5f
ctoggle toggle vss 5f

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=16
save v(det_a) v(det_b) v(bb) v(t0) v(t7) v(toggle) v(xdet.xtdc.sample)
tran 10p 185n 0 30p
wrdata waves.txt v(det_a) v(det_b) v(bb) v(t0) v(t7) v(toggle) v(xdet.xtdc.sample)
meas tran bb_running avg v(bb) from=60n to=65n
meas tran bb_stopped avg v(bb) from=165n to=185n
meas tran t0_running avg v(t0) from=60n to=65n
meas tran t0_stopped avg v(t0) from=165n to=185n
meas tran toggle_first find v(toggle) at=21n
meas tran toggle_second find v(toggle) at=41n
meas tran toggle_third find v(toggle) at=61n
meas tran toggle_low_stopped min v(toggle) from=65n to=185n
meas tran toggle_high_stopped max v(toggle) from=65n to=185n
.endc
.end
