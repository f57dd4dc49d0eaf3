* Zebrel supply decoupling

.subckt zebrel_decap vdd vss

* Hold the gates at vdd over an inverted channel
* The logic draws up to about 30 pC of clock charge from vdd at once, where clk_fb and ref_clk rise
* together, so 300 pF holds that droop near 5% and puts the package resonance of 1 nH at 290 MHz,
* below the oscillator's band. A 2.5 um channel keeps the channel resistance low enough to help at
* 750 MHz, and the kit's models take at most 1000 um a device, so each line has six.
xd1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=840 l=2.5 ad=243.6 as=243.6 pd=1680.6 ps=1680.6 m=6 $ 100 pF, a third of the decap
xd2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=840 l=2.5 ad=243.6 as=243.6 pd=1680.6 ps=1680.6 m=6 $ 100 pF, a third of the decap
xd3 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=840 l=2.5 ad=243.6 as=243.6 pd=1680.6 ps=1680.6 m=6 $ 100 pF, a third of the decap

.ends zebrel_decap
