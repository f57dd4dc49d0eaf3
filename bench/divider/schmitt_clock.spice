* Zebrel receiver delay and power with the 50 MHz reference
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

* Reference with 3 ns edges through 50 ohm
vclock source 0 pulse(0 {vdd} 2n 3n 3n 7n 20n)
rsource source ref_in 50

.tran 10p 100n

.control
run
let half = @VDD@/2
let low = @VDD@/10
let high = @VDD@*0.9
meas tran delay_rise trig v(ref_in) val=$&half rise=3 targ v(ref_clk) val=$&half rise=3
meas tran delay_fall trig v(ref_in) val=$&half fall=3 targ v(ref_clk) val=$&half fall=3
meas tran edge_rise trig v(ref_clk) val=$&low rise=3 targ v(ref_clk) val=$&high rise=3
meas tran supply avg i(vsupply) from=40n to=100n
let rise_ps = delay_rise * 1e12
let fall_ps = delay_fall * 1e12
let edge_ps = edge_rise * 1e12
let power = -supply * @VDD@ * 1e6
echo "delay_rise_ps = $&rise_ps"
echo "delay_fall_ps = $&fall_ps"
echo "edge_rise_ps = $&edge_ps"
echo "power_uw = $&power"
.endc
.end
