* Zebrel arbiter decision time

* Feed the supply through the package
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
vground vss 0 0
xdecap vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Drive a and b with 100 ps edges through about 1 kohm of kit poly
* The first comparison sets bb to the other sign, and the second is at the skew under test (b after
* a). Behavioural sources give the simulator no breakpoints at the corners.
.param previous=50p skew=-50p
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
* Time bb from the later input edge, inputs 50 ps apart, after a comparison of the other sign
foreach skew 50e-12 -50e-12
  let first = -$skew
  alterparam previous = $&first
  alterparam skew = $skew
  reset
  tran 1p 17n 0 2p
  meas tran supply_level find v(supply) at=0.5n
  let half = supply_level / 2
  meas tran t_a when v(a)=$&half rise=2
  meas tran t_b when v(b)=$&half rise=2
  meas tran t_bb when v(bb)=$&half td=11n cross=1
  let later = t_a
  if t_b > t_a
    let later = t_b
  end
  let decision_ns = (t_bb - later) * 1e9
  print decision_ns
  destroy all
end

* Time the resolution of inputs 1 ps apart
* bb must change, so the first comparison is run again with the other sign when the decision
* matched it.
foreach skew 1e-12 -1e-12
  alterparam previous = 50e-12
  alterparam skew = $skew
  reset
  tran 1p 17n 0 2p
  meas tran supply_level find v(supply) at=0.5n
  let half = supply_level / 2
  meas tran bb_before find v(bb) at=10.9n
  meas tran bb_after find v(bb) at=16n
  if abs(bb_after - bb_before) < half
    destroy all
    alterparam previous = -50e-12
    reset
    tran 1p 17n 0 2p
    meas tran supply_level find v(supply) at=0.5n
    let half = supply_level / 2
  end
  meas tran t_a when v(a)=$&half rise=2
  meas tran t_b when v(b)=$&half rise=2
  meas tran t_bb when v(bb)=$&half td=11n cross=1
  let later = t_a
  if t_b > t_a
    let later = t_b
  end
  let decision_ns = (t_bb - later) * 1e9
  print decision_ns
  destroy all
end
.endc
.end
