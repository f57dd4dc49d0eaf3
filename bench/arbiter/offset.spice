* Zebrel arbiter offset with its muxes and input paths
.include "header.spice"
.include "cells.spice"
.include "loads.spice"
.include "tdc_input.spice"

* Time the comparisons
* Each comparison holds a and b high until bb has settled and been sampled, then holds them low
* until the strobe has fallen. At a pace of 1 the waits hold the slow corner's bb with a quarter to
* spare for the extracted arbiter and let its strobe fall 0.6 ns before the next race, and they
* shrink with the pace at faster corners.
.param pace=@PACE@
.param wait={3.8n*pace} window=100p low={2.6n*pace} edge=100p
.param high={wait+window+100p}
.param period={high+low}
.param first={low/2}
.param fall={first+high}
.param tau={edge/2.197}
.param approximations=10 dithers=2
.param comparisons={approximations+dithers}
.param stop={comparisons*period}
.csparam half={vdd/2}
.csparam first={first}
.csparam period={period}
.csparam wait={wait}
.csparam window={window}
.csparam approximations={approximations}
.csparam dithers={dithers}
.csparam comparisons={comparisons}
.csparam stop={stop}

* Feed the supply through the package
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Drive the channel select from the logic, vdd for the reference and 0 for a neighbour
vselect select_source 0 {vdd}
xselect select_source sel zebrel_drive

* Count the time within the current comparison, in ns
bphase phase 0 v=(time-{period}*floor(time/{period}))*1e9

* Drive clk_fb into both inputs of its mux
* Each edge is a tanh of 100 ps from 10 to 90%. A smooth edge has no corner for a time step to
* jump, so a and b are timed alike at any skew without the breakpoints that stall the simulator.
.param first_ns={first*1e9} fall_ns={fall*1e9} tau_ns={tau*1e9}
bsource_a source_a 0 v={vdd/2}*(tanh((v(phase)-{first_ns})/{tau_ns}) - tanh((v(phase)-{fall_ns})/{tau_ns}))
rsource_a source_a mux_a_in 1k
xmux_a vdd 0 mux_a_in mux_a_in sel da zebrel_mux

* Drive b into the selected leg of the channel mux, the other leg held low
* in1 takes the reference and in0 the neighbour, as in the core. The rising edge lags a by the
* skew node, in ps, which the comparisons so far have set.
bsource_b1 source_b1 0 v=v(select_source)/2*(tanh((v(phase)-{first_ns}-v(skew)*1e-3)/{tau_ns})
+ - tanh((v(phase)-{fall_ns})/{tau_ns}))
bsource_b0 source_b0 0 v=({vdd}-v(select_source))/2*(tanh((v(phase)-{first_ns}-v(skew)*1e-3)/{tau_ns})
+ - tanh((v(phase)-{fall_ns})/{tau_ns}))
rsource_b1 source_b1 mux_b_in1 1k
rsource_b0 source_b0 mux_b_in0 1k
xmux_b vdd 0 mux_b_in0 mux_b_in1 sel db zebrel_mux

* Compare
xarbiter vdd 0 da db bb zebrel_arbiter
xtdc vdd 0 da db zebrel_tdc_input

* Load bb with a logic input
.subckt logic_input in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, a minimum logic input
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, a minimum logic input
.ends logic_input
xload_bb bb vdd 0 logic_input

* Sample bb once a comparison
* Each bit tracks bb through its own window after bb has settled and holds it after. It starts at
* vdd/2, so a bit not yet sampled moves the skew by nothing.
.subckt bit_sample bb bit index=0
.param open={first+wait+index*period}
.param shut={open+window}
bsample 0 bit i=0.01*(v(bb)-v(bit))*(tanh((time-{open})/10p)-tanh((time-{shut})/10p))
cbit bit 0 1p
.ends bit_sample
xbit0 bb bit0 bit_sample index=0
xbit1 bb bit1 bit_sample index=1
xbit2 bb bit2 bit_sample index=2
xbit3 bb bit3 bit_sample index=3
xbit4 bb bit4 bit_sample index=4
xbit5 bb bit5 bit_sample index=5
xbit6 bb bit6 bit_sample index=6
xbit7 bb bit7 bit_sample index=7
xbit8 bb bit8 bit_sample index=8
xbit9 bb bit9 bit_sample index=9
xbit10 bb bit10 bit_sample index=10
xbit11 bb bit11 bit_sample index=11
.ic v(bit0)={vdd/2} v(bit1)={vdd/2} v(bit2)={vdd/2} v(bit3)={vdd/2} v(bit4)={vdd/2} v(bit5)={vdd/2}
+ v(bit6)={vdd/2} v(bit7)={vdd/2} v(bit8)={vdd/2} v(bit9)={vdd/2} v(bit10)={vdd/2} v(bit11)={vdd/2}

* Set the skew from the sampled bits, in ps
* bb high means that b came first, so b comes later in the next comparison. The first ten bits
* halve the step from 64 ps, and the last two dither the skew by 0.2 ps about the switching point.
* The approximation reaches 127.9 ps either side of the sources' own skew, so an arbiter far off
* its limit is still measured.
.func decision(bit) {tanh((bit-vdd/2)/0.05)}
bskew skew 0 v=64*decision(v(bit0)) + 32*decision(v(bit1)) + 16*decision(v(bit2)) + 8*decision(v(bit3))
+ + 4*decision(v(bit4)) + 2*decision(v(bit5)) + decision(v(bit6)) + 0.5*decision(v(bit7))
+ + 0.25*decision(v(bit8)) + 0.125*decision(v(bit9)) + 0.2*(decision(v(bit10)) + decision(v(bit11)))

.options method=trap klu noinit

.control
save v(bb) v(skew) v(mux_a_in) v(mux_b_in0) v(mux_b_in1)
set unsettled = 0
set bb_delay = 0
set reference = 1
foreach mode reference neighbour
  let select_level = $reference * 2 * half
  alter vselect dc = $&select_level

  * Step at most 20 ps, because coarser steps read bb out of order near the switching point
  tran 0.5p $&stop 0 20p

  let k = 0
  let dither_sum = 0
  let pin_sum = 0
  while k < comparisons
    let rise = first + k * period
    let open = rise + wait
    let shut = open + window

    * Check that bb settled before its window and held through it
    meas tran before find v(bb) at=$&rise
    meas tran level find v(bb) at=$&open
    meas tran held find v(bb) at=$&shut
    if (abs(level - half) < 0.8 * half) | (abs(held - half) < 0.8 * half) | ((level > half) <> (held > half))
      let count = $unsettled + 1
      set unsettled = "$&count"
    end

    * Time bb where it changes
    if (before > half) <> (level > half)
      meas tran change when v(bb)=$&half cross=1 from=$&rise
      let delay = (change - rise) * 1e9
      if delay > $bb_delay
        set bb_delay = "$&delay"
      end
    end

    * Time b after a at the mux input pins
    meas tran skew_at_rise find v(skew) at=$&rise
    let edge_count = k + 1
    if $reference = 1
      meas tran pin_delay trig v(mux_a_in) val=$&half rise=$&edge_count targ v(mux_b_in1) val=$&half rise=$&edge_count
    else
      meas tran pin_delay trig v(mux_a_in) val=$&half rise=$&edge_count targ v(mux_b_in0) val=$&half rise=$&edge_count
    end
    let pin_sum = pin_sum + pin_delay * 1e12 - skew_at_rise

    * Average the dither's skews
    if k = approximations
      echo "approximation_{$mode}_ps = $&skew_at_rise"
    end
    if k >= approximations
      let dither_sum = dither_sum + skew_at_rise
    end
    let k = k + 1
  end

  * Refer the switching point to the mux input pins
  * A crossing read between time points 20 ps apart is off by up to 0.1 ps, so the pins' lag
  * behind the sources is taken as the mean over every comparison.
  let pin_lag = pin_sum / comparisons
  let mean = dither_sum / dithers + pin_lag
  echo "offset_{$mode}_ps = $&mean"
  echo "pin_lag_{$mode}_ps = $&pin_lag"
  destroy all
  set reference = 0
end
echo "unsettled = $unsettled"
echo "bb_delay_ns = $bb_delay"
let wait_ns = wait * 1e9
echo "read_wait_ns = $&wait_ns"
.endc
.end
