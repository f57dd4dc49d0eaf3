* Zebrel supply decoupling

.subckt zebrel_decap vdd vss

* Hold the gates at vdd over an inverted channel
* A 2.5 um channel keeps the channel resistance low enough to help at 750 MHz.
xd1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=840 l=2.5 ad=243.6 as=243.6 pd=1680.6 ps=1680.6
xd2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=840 l=2.5 ad=243.6 as=243.6 pd=1680.6 ps=1680.6
xd3 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=840 l=2.5 ad=243.6 as=243.6 pd=1680.6 ps=1680.6

.ends zebrel_decap
