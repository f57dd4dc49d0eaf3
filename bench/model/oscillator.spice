* Zebrel model fit, oscillator with its tree and feedback divider, @CORNER@ @PASS@, N = @DIVIDE@
@INCLUDES@
.include "@CELLS@"

* Supply through 1 ohm and 1 nH, as in the loop
vsupply supply 0 @VDD@
rsupply supply supply_l 1
lsupply supply_l vdd 1n
vground vss 0 0
xdecap vdd vss zebrel_decap

* Start the ring through the logic's source resistance
ven en_source 0 pwl(0 0 0.2n 0 0.3n @VDD@)
xr_en en_source dco_en sky130_fd_pr__res_generic_po w=0.5 l=10

* Step the codes through the logic's source resistance
@CODE_SOURCES@

* Oscillator and local tree, 200 fF at the far end
@DCO@
xbuf vdd vss osc clk_out zebrel_outbuf
xtree clk_out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

@FEEDBACK@

* Trap at the loop's own step and options, since the step moves a ring's simulated frequency
.options method=trap klu reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13

.control
set num_threads=1
save v(osc) v(clk_out)
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata waves.txt v(osc) v(clk_out)
.endc
.end
