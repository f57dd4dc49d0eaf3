* Zebrel DCO tuning bench, @TITLE@
.include @HEADER@
.include @NETLIST@

* Trap with the loop's solver options, since they move a ring's simulated frequency
.options method=trap klu reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13

* Feed both supplies through 1 ohm and 1 nH
vsupply supply 0 dc @VDD@
rsupply supply supply_r 1
lsupply supply_r vdd 1n
vbuffer buffer_supply 0 dc @VDD@
rbuffer buffer_supply buffer_r 1
lbuffer buffer_r vdd_buffer 1n

* Place the oscillator with its buffer, tree load and decap
@DCO@
xbuffer vdd_buffer 0 out tree zebrel_outbuf
xtree tree 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7
xdecap vdd 0 zebrel_decap

* Drive en and every enable through about 1 kohm of kit poly, as the logic's output would
ven en_source 0 @EN@
xren en_source en sky130_fd_pr__res_generic_po w=0.33 l=5.7
@ENABLES@

.control
set num_threads=1
@ANALYSIS@
quit
.endc
.end
