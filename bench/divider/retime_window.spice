* Zebrel retime bench, setup and hold need for a @DIRECTION@ input
.include "header.spice"
.include "cells.spice"
.include "zebrel_divider.spice"
.param period=@PERIOD@ edge_time=@EDGE_TIME@ setup=600p hold=5n

* Feed the supply through the package, with the node's decoupling
vsupply supply 0 {vdd}
rsupply supply supply_r 1
lsupply supply_r vdd_dut 1n
xdecap vdd_dut 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Clock tree_fb as in the divider bench, loaded by the divider
vdriver vdd_driver 0 {vdd}
vclock source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rsource source buffer_in 100
xb1 buffer_mid buffer_in vdd_driver vdd_driver sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 buffer_mid buffer_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 tree_fb buffer_mid vdd_driver vdd_driver sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb4 tree_fb buffer_mid 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdivider vdd_dut 0 tree_fb 0 0 0 divider_out divider_half zebrel_divider

* Drive d through a copy of the last divider cell's output gate
* The data changes setup before the sampling edge and returns hold after it.
vdata data_source 0 pwl(0 @SOURCE_BEFORE@ {edge_time-setup} @SOURCE_BEFORE@ {edge_time-setup+100p} @SOURCE_AFTER@
+ {edge_time+hold} @SOURCE_AFTER@ {edge_time+hold+100p} @SOURCE_BEFORE@)
rdata data_source data_in 100
xgate_p1 d data_in vdd_dut vdd_dut sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgate_p2 d vdd_dut vdd_dut vdd_dut sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgate_n1 d data_in gate_mid 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgate_n2 gate_mid vdd_dut 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cwire_d d 0 2f
xhalf vdd_dut 0 d half zebrel_half

* Retime, loaded as in the divider bench
xretime vdd_dut 0 d tree_fb q zebrel_retime
cq_wire q 0 20f
vload vdd_load 0 {vdd}
xmux_a vdd_load 0 q q vdd_load mux_a zebrel_mux
xmux_b vdd_load 0 0 q vdd_load mux_b zebrel_mux
chalf half 0 10f

.options method=trap klu

.control
save v(tree_fb) v(d) v(q)
set half = @HALF_VDD@

* Time the flop with ample setup and hold
alterparam setup = 600p
alterparam hold = 5n
reset
tran 1p @STOP@ 0 @STEP@
meas tran edge when v(tree_fb)=$half fall=3
meas tran output when v(q)=$half cross=1 td=$&edge
let clock_to_q_ps = (output - edge) * 1e12
let probe = edge + 1.1 * (output - edge)
let before_next = edge + @PERIOD@ - 50e-12
set probe = "$&probe"
set before_next = "$&before_next"
set clock_to_q_ps = "$&clock_to_q_ps"
destroy all

* Bisect the setup need between a change after the edge and one well before it
set low = -200e-12
set high = 600e-12
repeat 9
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam setup = $middle
  reset
  tran 1p @STOP@ 0 @STEP@
  meas tran q_probe find v(q) at=$probe
  meas tran q_next find v(q) at=$before_next
  if (q_probe - $half) * @SIGN@ > 0 and (q_next - $half) * @SIGN@ > 0
    set high = "$middle"
  else
    set low = "$middle"
  end
  destroy all
end
set setup_boundary = "$high"
alterparam setup = $high
reset
tran 1p @STOP@ 0 @STEP@
meas tran edge when v(tree_fb)=$half fall=3
meas tran change when v(d)=$half cross=1 td=1n
let setup_need_ps = (edge - change) * 1e12
set setup_need_ps = "$&setup_need_ps"
destroy all

* Bisect the hold need between a return before the edge and one well after it
alterparam setup = 600p
set low = -300e-12
set high = 600e-12
repeat 9
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam hold = $middle
  reset
  tran 1p @STOP@ 0 @STEP@
  meas tran q_probe find v(q) at=$probe
  meas tran q_next find v(q) at=$before_next
  if (q_probe - $half) * @SIGN@ > 0 and (q_next - $half) * @SIGN@ > 0
    set high = "$middle"
  else
    set low = "$middle"
  end
  destroy all
end
set hold_boundary = "$high"
alterparam hold = $high
reset
tran 1p @STOP@ 0 @STEP@
meas tran edge when v(tree_fb)=$half fall=3
meas tran change when v(d)=$half cross=2 td=1n
let hold_need_ps = (change - edge) * 1e12
set hold_need_ps = "$&hold_need_ps"

* Report the boundaries too, since one at the end of its search range means no boundary was found
let setup_boundary_ps = $setup_boundary * 1e12
let hold_boundary_ps = $hold_boundary * 1e12
print setup_boundary_ps
print hold_boundary_ps
echo "clock_to_q_ps = $clock_to_q_ps"
echo "setup_need_ps = $setup_need_ps"
echo "hold_need_ps = $hold_need_ps"
.endc
.end
