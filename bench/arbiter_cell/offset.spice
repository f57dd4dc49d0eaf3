* Zebrel arbiter switching point
.include "header.spice"
.include "cells.spice"

* Feed the supply through the package
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
vground vss 0 0
xdecap vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Drive a and b as in decision.spice
.param previous=50p skew=0
bsource_a source_a 0 v=pwl(time, 0, 0, 1n, 0, 1.1n, {vdd}, 6n, {vdd}, 6.1n, 0, 11n, 0, 11.1n, {vdd},
+ 16n, {vdd}, 16.1n, 0)
bsource_b source_b 0 v=pwl(time, 0, 0, {1n+previous}, 0, {1.1n+previous}, {vdd}, {6n+previous}, {vdd},
+ {6.1n+previous}, 0, {11n+skew}, 0, {11.1n+skew}, {vdd}, {16n+skew}, {vdd}, {16.1n+skew}, 0)
xdrive_a source_a a sky130_fd_pr__res_generic_po w=0.5 l=10
xdrive_b source_b b sky130_fd_pr__res_generic_po w=0.5 l=10

* Decide
xdut vdd vss a b bb zebrel_arbiter

* Load bb with a logic input and its wire
xload_p load bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xload_n load bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
cwire_bb bb vss 5f

.options method=trap

.control
* Bisect the skew of b after a at which bb flips, after a late b and after an early b
* bb is high when b leads, so a high bb moves the lower end of the interval up.
foreach first 50e-12 -50e-12
  set low = -80e-12
  set high = 80e-12
  repeat 13
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam previous = $first
    alterparam skew = $middle
    reset
    tran 1p 16n 0 2p
    meas tran supply_level find v(supply) at=0.5n
    meas tran bb_end find v(bb) at=16n
    if bb_end > supply_level / 2
      set low = "$middle"
    else
      set high = "$middle"
    end
    destroy all
  end
  let switch_ps = ($low + $high) / 2 * 1e12
  print switch_ps
end
.endc
.end
