* Zebrel detector bench, toggle from a supply ramp
.include "header.spice"
.include "cells.spice"
.include "zebrel_detector.spice"

* Ramp the supply through the package with no reset anywhere
vsupply supply 0 pwl(0 0 20n {vdd})
rsupply supply supply_l 1
lsupply supply_l vdd 1n
xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Strap the channel select to the reference
vselect sel 0 {vdd}

* Drive both inputs through their muxes, b trailing a by 100 ps
vsource_a source_a 0 pulse(0 {vdd} @FIRST_EDGE@ 100p 100p 6.5667n 20n)
rsource_a source_a mux_a_in 1k
xmux_a vdd 0 mux_a_in mux_a_in sel da zebrel_mux
vsource_b source_b 0 pulse(0 {vdd} @FIRST_EDGE_B@ 100p 100p 9.9n 20n)
rsource_b source_b mux_b_in 1k
xmux_b vdd 0 0 mux_b_in sel db zebrel_mux

* Compare
xdet vdd 0 da db bb t0 t1 t2 t3 t4 t5 t6 t7 toggle zebrel_detector

* Load each output with a logic input
xload_bb_p load_bb bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_bb_n load_bb bb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload_t0_p load_t0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t0_n load_t0 t0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload_t1_p load_t1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t1_n load_t1 t1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload_t2_p load_t2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t2_n load_t2 t2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload_t3_p load_t3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t3_n load_t3 t3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload_t4_p load_t4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t4_n load_t4 t4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload_t5_p load_t5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t5_n load_t5 t5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload_t6_p load_t6 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t6_n load_t6 t6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload_t7_p load_t7 t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_t7_n load_t7 t7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload_toggle_p load_toggle toggle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_toggle_n load_toggle toggle 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

.options method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=16
save v(vdd) v(toggle) v(da) v(db)
tran 1p @STOP@ 0 30p
wrdata waves.txt v(vdd) v(toggle) v(da) v(db)
.endc
.end
