* Zebrel arbiter offset with its muxes and input paths
.include "header.spice"
.include "cells.spice"
.include "loads.spice"
.include "zebrel_detector.spice"

* Time the two comparisons
* The first comparison leaves the arbiter holding a decision, and the second is at the skew under
* test. Its inputs stay high until bb is read. At a pace of 1 the waits hold the slow corner's
* strobe and bb with a third to a half to spare for the extracted arbiter, and they shrink with the
* pace at faster corners.
.param pace=@PACE@
.param first=0.45n high={0.3n+3.4n*pace} period={high+3n*pace} edge=100p
.csparam half={vdd/2}
.csparam test_edge={first+period}
.csparam read={first+period+3.8n*pace}
.csparam stop={first+period+3.8n*pace+50p}

* Feed the supply through the package
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Drive the channel select from the logic, vdd for the reference and 0 for a neighbour
vselect select_source 0 {vdd}
xselect select_source sel zebrel_drive

* Set the skew under test and the first comparison's skew, in ps
* The searches alter these sources, so the netlist and its mismatch stay as parsed.
vskew skew 0 0
vprevious previous 0 300

* Drive clk_fb into both inputs of its mux
* Each edge is a tanh of 100 ps from 10 to 90%. A smooth edge has no corner for a time step to
* jump, so a and b are timed alike at any skew without the breakpoints that stall the simulator.
.param tau={edge/2.197} a_fall={first+high} a_rise={first+period}
bsource_a source_a 0 v={vdd/2}*(1 + tanh((time-{first})/{tau}) - tanh((time-{a_fall})/{tau})
+ + tanh((time-{a_rise})/{tau}))
rsource_a source_a mux_a_in 1k
xmux_a vdd 0 mux_a_in mux_a_in sel da zebrel_mux

* Drive b into the selected leg of the channel mux, the other leg held low
* in1 takes the reference and in0 the neighbour, as in the core.
bsource_b1 source_b1 0 v=v(select_source)/2*(1 + tanh((time-{first}-v(previous)*1e-12)/{tau})
+ - tanh((time-{a_fall}-v(previous)*1e-12)/{tau}) + tanh((time-{a_rise}-v(skew)*1e-12)/{tau}))
bsource_b0 source_b0 0 v=({vdd}-v(select_source))/2*(1 + tanh((time-{first}-v(previous)*1e-12)/{tau})
+ - tanh((time-{a_fall}-v(previous)*1e-12)/{tau}) + tanh((time-{a_rise}-v(skew)*1e-12)/{tau}))
rsource_b1 source_b1 mux_b_in1 1k
rsource_b0 source_b0 mux_b_in0 1k
xmux_b vdd 0 mux_b_in0 mux_b_in1 sel db zebrel_mux

* Compare
xdetector vdd 0 da db bb t0 t1 t2 t3 t4 t5 t6 t7 toggle zebrel_detector

* Load each output with a logic input
.subckt logic_input in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, a minimum logic input
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, a minimum logic input
.ends logic_input
xload_bb bb vdd 0 logic_input
xload_t0 t0 vdd 0 logic_input
xload_t1 t1 vdd 0 logic_input
xload_t2 t2 vdd 0 logic_input
xload_t3 t3 vdd 0 logic_input
xload_t4 t4 vdd 0 logic_input
xload_t5 t5 vdd 0 logic_input
xload_t6 t6 vdd 0 logic_input
xload_t7 t7 vdd 0 logic_input
xload_toggle toggle vdd 0 logic_input

.options method=trap klu noinit

.control
save v(bb) v(mux_a_in) v(mux_b_in0) v(mux_b_in1)
set unsettled = 0
set bb_delay = 0
set runs = 0

* Search each mode after a late and after an early b
* Each search steps out from a guessed bracket, doubling the step, until bb differs at its ends,
* then halves the bracket to 0.4 ps, about the error of the 20 ps time step. The search after a
* late b guesses zero in either mode, because the mux legs of the two modes mismatch apart, and
* the search after an early b starts from its bracket.
set bracket_low = -1.6
set bracket_high = 1.6
set reference = 1
foreach mode reference neighbour
  let select_level = $reference * 2 * half
  alter vselect dc = $&select_level
  set previous = 300
  set step = 3.2
  foreach history late early
    alter vprevious dc = $previous
    set have_low = 0
    set have_high = 0
    let width = $bracket_high - $bracket_low
    set up = "$&width"
    set start = $bracket_low
    set low = $start
    set high = $start
    set searched = 0
    while ($have_low = 0) | ($have_high = 0) | ($high - $low > 0.5)
      if ($have_low = 1) & ($have_high = 1)
        let probe = ($low + $high) / 2
      else
        if $have_low = 1
          let probe = $low + $up
          set up = $step
          let next = 2 * $step
          set step = "$&next"
        else
          if $have_high = 1
            let probe = $high - $step
            let next = 2 * $step
            set step = "$&next"
          else
            let probe = $start
          end
        end
      end
      if abs(probe - $start) > 200
        echo "Error: bb does not flip within 200 ps of $start ps in $mode mode after a $history b"
        quit 1
      end
      set probe = "$&probe"
      destroy all
      alter vskew dc = $probe

      * Step at most 20 ps, because coarser steps read bb out of order near the switching point
      tran 0.5p $&stop 0 20p
      meas tran before find v(bb) at=$&test_edge
      meas tran level find v(bb) at=$&read
      if (abs(before - half) < 0.8 * half) | (abs(level - half) < 0.8 * half)
        let count = $unsettled + 1
        set unsettled = "$&count"
      end

      * Check the first decision, which bb holds at the second rising edge
      if (before > half) = ($previous > 0)
        echo "Error: bb reads $&before V after a $history b in $mode mode"
        quit 1
      end

      * Time bb where it changes after the second edge
      if (before > half) <> (level > half)
        meas tran change when v(bb)=$&half cross=1 from=$&test_edge
        let delay = (change - test_edge) * 1e9
        if delay > $bb_delay
          set bb_delay = "$&delay"
        end
      end

      * bb high means that b came first
      if level > half
        set low = $probe
        set have_low = 1
      else
        set high = $probe
        set have_high = 1
      end
      let count = $searched + 1
      set searched = "$&count"
    end

    * Refer the switching point to the mux input pins
    meas tran a_pin when v(mux_a_in)=$&half rise=2
    if $reference = 1
      meas tran b_pin when v(mux_b_in1)=$&half rise=2
    else
      meas tran b_pin when v(mux_b_in0)=$&half rise=2
    end
    let pin_switch = ($low + $high) / 2 + (b_pin - a_pin) * 1e12 - $probe
    echo "switch_{$mode}_after_{$history}_ps = $&pin_switch"
    echo "runs_{$mode}_after_{$history} = $searched"
    let count = $runs + $searched
    set runs = "$&count"
    set bracket_low = $low
    set bracket_high = $high
    set previous = -300
    set step = 0.4
  end
  set reference = 0
  set bracket_low = -1.6
  set bracket_high = 1.6
end
echo "unsettled = $unsettled"
echo "bb_delay_ns = $bb_delay"
let wait = (read - test_edge) * 1e9
echo "read_wait_ns = $&wait"
echo "runs = $runs"
.endc
.end
