* Zebrel DCO output buffer

.subckt zebrel_outbuf vdd vss in out

* Sense the ring node
xp1 mid1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ small, adds about 1% to the ring node load
xn1 mid1 in vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 2.3 times narrower than its pfet, so the stage switches near half the supply

* Taper up
xp2 mid2 mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ about 3.3 times the first stage
xn2 mid2 mid1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ about 3.3 times the first stage, 2.5 times narrower than its pfet

* Drive the local tree
xp3 out mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ 200 fF edges near 115 ps at tt, margin for ss
xn3 out mid2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ three times narrower than the pfet for equal edges

* Estimate wire loads
cwire_mid1 mid1 vss 1f $ the first stage sits at the ring node, a few um of wire
cwire_mid2 mid2 vss 2f $ the second stage spans the wide final stage, about 10 um

.ends zebrel_outbuf
