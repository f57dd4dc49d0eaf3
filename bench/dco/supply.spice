* Zebrel supply pin impedance
.include "header.spice"
.include "cells.spice"

* Feed each pin through 1 ohm and 1 nH with its own decap, and probe it with a unit current
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
xdecap vdd 0 zebrel_decap
iprobe 0 vdd dc 0 ac 1
vsupply_dco supply_dco 0 {vdd}
rsupply_dco supply_dco supply_dco_l 1
lsupply_dco supply_dco_l vdd_dco 1n
xdecap_dco vdd_dco 0 zebrel_decap_dco
iprobe_dco 0 vdd_dco dc 0 ac 1

* Drive a copy of each decap alone at the supply
valone alone 0 dc {vdd} ac 1
xalone alone 0 zebrel_decap
valone_dco alone_dco 0 dc {vdd} ac 1
xalone_dco alone_dco 0 zebrel_decap_dco

.control
set num_threads=1
ac dec 200 10meg 10g

* Read each decap's capacitance at 10 MHz and its series resistance at the pin's resonance
let admittance = -valone#branch
let admittance_dco = -valone_dco#branch
let capacitance = imag(admittance) / (2 * pi * frequency)
let capacitance_dco = imag(admittance_dco) / (2 * pi * frequency)
let resistance = real(1 / admittance)
let resistance_dco = real(1 / admittance_dco)
meas ac vdd_decap find capacitance at=10e6
meas ac vdd_dco_decap find capacitance_dco at=10e6
let vdd_resonance = 1 / (2 * pi * sqrt(1e-9 * vdd_decap))
let vdd_dco_resonance = 1 / (2 * pi * sqrt(1e-9 * vdd_dco_decap))
meas ac vdd_decap_esr_ohm find resistance at=$&vdd_resonance
meas ac vdd_dco_decap_esr_ohm find resistance_dco at=$&vdd_dco_resonance

* Find each pin's largest impedance
meas ac vdd_peak_ohm max vm(vdd)
meas ac vdd_dco_peak_ohm max vm(vdd_dco)

* Print each pin's series loop, its 1 ohm and 1 nH with the decap
let vdd_decap_pf = vdd_decap * 1e12
let vdd_dco_decap_pf = vdd_dco_decap * 1e12
let vdd_resonance_mhz = vdd_resonance / 1e6
let vdd_dco_resonance_mhz = vdd_dco_resonance / 1e6
let vdd_q = sqrt(1e-9 / vdd_decap) / (1 + vdd_decap_esr_ohm)
let vdd_dco_q = sqrt(1e-9 / vdd_dco_decap) / (1 + vdd_dco_decap_esr_ohm)
echo "vdd_decap_pf = $&vdd_decap_pf"
echo "vdd_dco_decap_pf = $&vdd_dco_decap_pf"
echo "vdd_resonance_mhz = $&vdd_resonance_mhz"
echo "vdd_dco_resonance_mhz = $&vdd_dco_resonance_mhz"
echo "vdd_q = $&vdd_q"
echo "vdd_dco_q = $&vdd_dco_q"
.endc
.end
