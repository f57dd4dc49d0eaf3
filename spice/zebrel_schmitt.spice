* Zebrel reference receiver

* Junctions of every device: ad = as = 0.29 w um^2 and pd = ps = 2 (w + 0.29) um.
.subckt zebrel_schmitt vdd vss in out

* Input and feedback resistors, all of one unit
* The hysteresis follows the supply and the ratio of the two resistors, so it moves little
* with process and temperature. The poly is the linear high_po kind, because the voltage
* coefficient of xhigh_po let the operating point settle on a false solution.
xin in node vss sky130_fd_pr__res_high_po_0p35 l=10 $ one unit against eight
xf1 out f1 vss sky130_fd_pr__res_high_po_0p35 l=10 $ unit
xf2 f1 f2 vss sky130_fd_pr__res_high_po_0p35 l=10 $ unit
xf3 f2 f3 vss sky130_fd_pr__res_high_po_0p35 l=10 $ unit
xf4 f3 f4 vss sky130_fd_pr__res_high_po_0p35 l=10 $ unit
xf5 f4 f5 vss sky130_fd_pr__res_high_po_0p35 l=10 $ unit
xf6 f5 f6 vss sky130_fd_pr__res_high_po_0p35 l=10 $ unit
xf7 f6 f7 vss sky130_fd_pr__res_high_po_0p35 l=10 $ unit
xf8 f7 node vss sky130_fd_pr__res_high_po_0p35 l=10 $ unit

* Threshold inverter
xi1 sb node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, limits crowbar current on slow edges
xi2 sb node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, limits crowbar current on slow edges

* Output buffer, a taper of three for sharp edges at the detector
xo1 sc sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ taper of three
xo2 sc sb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ taper of three
xo3 sd sc vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ taper of three
xo4 sd sc vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ taper of three
xo5 out sd vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ logic clock net, the detector mux and the feedback
xo6 out sd vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ logic clock net, the detector mux and the feedback

* Estimate wire loads
cwire_node node vss 1f
.ends zebrel_schmitt
