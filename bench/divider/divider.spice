* Zebrel divider bench, N = @N@ at @FREQUENCY_MHZ@ MHz
.include "header.spice"
.include "cells.spice"
.include "loads.spice"
.include "zebrel_divider.spice"
.param period=@PERIOD@

* Feed the supply through the package, with the node's decoupling
vsupply supply 0 {vdd}
rsupply supply supply_r 1
lsupply supply_r vdd_dut 1n
xdecap vdd_dut 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Stand in for the oscillator's output buffer with a clock source and a pair of kit inverters
vdriver vdd_driver 0 {vdd}
vclock source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rsource source buffer_in 100
xb1 buffer_mid buffer_in vdd_driver vdd_driver sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 buffer_mid buffer_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 tree_fb buffer_mid vdd_driver vdd_driver sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb4 tree_fb buffer_mid 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Set the modulus bits through the logic's drive
vp0 p0_source 0 @P0@
vp1 p1_source 0 @P1@
vp2 p2_source 0 @P2@
xdrive_p0 p0_source p0 zebrel_drive
xdrive_p1 p1_source p1 zebrel_drive
xdrive_p2 p2_source p2 zebrel_drive

* Divide and retime
xdivider vdd_dut 0 tree_fb p0 p1 p2 div_out clk_half zebrel_divider
xretime vdd_dut 0 div_out tree_fb clk_fb zebrel_retime

* Load clk_fb with its net, the channel's a mux on both inputs and a neighbour's b mux
* Load clk_half with the band counter's clock input
cfb_wire clk_fb 0 20f
vload vdd_load 0 {vdd}
xmux_a vdd_load 0 clk_fb clk_fb vdd_load mux_a zebrel_mux
xmux_b vdd_load 0 0 clk_fb vdd_load mux_b zebrel_mux
chalf clk_half 0 10f

.options method=trap klu
.tran @STEP@ @STOP@

.control
run
let half = @VDD@ / 2
meas tran rise1 when v(@PROBE@)=$&half rise=1 td=@SETTLE@
meas tran rise2 when v(@PROBE@)=$&half rise=2 td=@SETTLE@
meas tran rise3 when v(@PROBE@)=$&half rise=3 td=@SETTLE@
meas tran rise4 when v(@PROBE@)=$&half rise=4 td=@SETTLE@
meas tran fall1 when v(@PROBE@)=$&half fall=1 td=$&rise1
meas tran clock1 when v(tree_fb)=$&half rise=1 td=@SETTLE@
meas tran sampling1 when v(tree_fb)=$&half fall=1 td=@SETTLE@
meas tran clock11 when v(tree_fb)=$&half rise=11 td=@SETTLE@
meas tran half1 when v(clk_half)=$&half rise=1 td=@SETTLE@
meas tran half2 when v(clk_half)=$&half rise=2 td=@SETTLE@
meas tran supply avg i(vsupply) from=$&rise1 to=$&rise4
let clock = (clock11 - clock1) / 10
let ratio1 = (rise2 - rise1) / clock
let ratio2 = (rise3 - rise2) / clock
let ratio3 = (rise4 - rise3) / clock
let high = (fall1 - rise1) * 1e9
let low = (rise2 - fall1) * 1e9
let half_ratio = (half2 - half1) / clock
let lag = rise1 - sampling1
let clock_to_q = (lag - clock * floor(lag / clock)) * 1e12
let power = -supply * @VDD@ * 1e3
echo "ratio1 = $&ratio1"
echo "ratio2 = $&ratio2"
echo "ratio3 = $&ratio3"
echo "high = $&high"
echo "low = $&low"
echo "half_ratio = $&half_ratio"
echo "clock_to_q = $&clock_to_q"
echo "power = $&power"
.endc
.end
