* Zebrel DCO point, coarse @coarse@ and fine @fine@, at @corner@
@models@

* Supply through 1 ohm and 1 nH
vsupply supply 0 @vdd@
rsupply supply supply_l 1
lsupply supply_l vdd 1n
vground vss 0 0

* Enables held through the logic's source resistance
@enables@

* Oscillator with its output buffer, decap and local clock tree, as in the loop
@dco@
xbuf vdd vss osc clk_out zebrel_outbuf
xdecap vdd vss zebrel_decap
xtree clk_out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Same solver options as the loop, because they move a ring's simulated frequency
.options method=trap klu reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13

.control
set num_threads=1
* Step as in the loop, since the step moves a ring's simulated frequency too
tran @step@ 70n 0 @step@
meas tran t_first when v(clk_out)=@threshold@ rise=5
meas tran t_last when v(clk_out)=@threshold@ rise=20
let frequency = 15/(t_last - t_first)
print frequency
.endc
.end
