* Zebrel reference receiver

* Junctions of every device: ad = as = 0.29 w um^2 and pd = ps = 2 (w + 0.29) um.
.subckt zebrel_schmitt vdd vss in out

* Schmitt stage with feedback to the stack midpoints
xp1 sp in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to limit crowbar current
xp2 sz in sp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to limit crowbar current
xp3 sp sz vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, 150 to 300 mV over the corners
xn1 sn in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit crowbar current
xn2 sz in sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit crowbar current
xn3 sn sz vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, 150 to 300 mV over the corners

* Output buffer, three inverters for sharp edges at the detector
xo1 sa sz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the Schmitt node
xo2 sa sz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the Schmitt node
xo3 sb sa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ taper of two
xo4 sb sa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper of two
xo5 out sb vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ logic clock net and the detector mux
xo6 out sb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic clock net and the detector mux

* Estimate wire loads
cwire_sz sz vss 1f
.ends zebrel_schmitt
