* Zebrel oscillator supply decoupling

.subckt zebrel_decap_dco vdd_dco vss

* Damp the package resonance
* Each half is 50 pF of gate behind 6 ohm of poly, so the whole is 100 pF behind 3 ohm. With the
* pin's 1 ohm and 1 nH the series loop has a Q of 0.8, since sqrt(L/C) is 3.2 ohm.
xr1 vdd_dco gate1 sky130_fd_pr__res_generic_po w=8 l=1 $ 6 ohm, half of the damping resistance
xr2 vdd_dco gate2 sky130_fd_pr__res_generic_po w=8 l=1 $ 6 ohm, half of the damping resistance
xd1 vss gate1 vss vss sky130_fd_pr__nfet_01v8 w=840 l=2.5 ad=243.6 as=243.6 pd=1680.6 ps=1680.6 m=3 $ 50 pF, the core decap's device three times
xd2 vss gate2 vss vss sky130_fd_pr__nfet_01v8 w=840 l=2.5 ad=243.6 as=243.6 pd=1680.6 ps=1680.6 m=3 $ 50 pF, the core decap's device three times

.ends zebrel_decap_dco
