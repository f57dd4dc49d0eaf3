* Zebrel receiver thresholds on a slow ramp
.include "header.spice"
.include "cells.spice"

* Supply through the package
vsupply supply 0 {vdd}
rsupply supply supply_r 1
lsupply supply_r vdd_dut 1n
xdecap vdd_dut 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Receiver, loaded with its clock net and the detector input mux
xrx vdd_dut 0 ref_in ref_clk zebrel_schmitt
cclock_wire ref_clk 0 20f
vload vdd_load 0 {vdd}
xmux vdd_load 0 0 ref_clk vdd_load mux_out zebrel_mux
cmux mux_out 0 4f

* Ramp up and down over 2 us each, through the pad's 50 ohm
vramp source 0 pwl(0 0 0.2u 0 2.2u {vdd} 2.4u {vdd} 4.4u 0 4.6u 0)
rsource source ref_in 50

.tran 1n 4.6u

.control
run
let half = @VDD@/2
meas tran up_time when v(ref_clk)=$&half rise=1
meas tran down_time when v(ref_clk)=$&half fall=1
meas tran vth_up find v(ref_in) at=$&up_time
meas tran vth_down find v(ref_in) at=$&down_time
let hysteresis = (vth_up - vth_down) * 1e3
echo "vth_up_v = $&vth_up"
echo "vth_down_v = $&vth_down"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
