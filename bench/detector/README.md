# Detector channel bench

## Design

A detector channel (zebrel_detector) compares the rising edges of a (the node's clk_fb) and b (the reference or a neighbour's clk_fb). The arbiter (zebrel_arbiter) gives the sign bb, and the TDC (zebrel_tdc) counts buffer delays between the edges into the thermometer t0 to t7. The TDC's sample clock rises once per comparison, a fixed delay after the later edge. The toggle flop, whose input is its own inverted output, is clocked by b through a two-inverter buffer, so `toggle` changes once per rising edge of b and stops when b stops at either level. It is not clocked by the sample clock, because with b held high every rising edge of a still strobes a comparison. Input a drives the same buffer and a copy of the toggle flop, so that a and b carry equal gate loads. The toggle flop has no reset and may come up in either state, because the logic only looks for a change.

In the core, each input passes a zebrel_mux. The mux on a takes clk_fb on both inputs and shares the select (ref_node) with the mux on b, so a and b pass the same leg of their muxes in either mode.

| Port | Direction | Meaning |
|---|---|---|
| a, b | input | edges to compare |
| bb | output | 1 when b leads |
| t0 to t7 | output | thermometer, count m of buffer delays between the edges |
| toggle | output | changes on every rising edge of b |

## Running

```
make -f mk/detector.mk detector-tt      # also detector-ss and detector-ff
make -f mk/detector.mk detector-stopped-tt   # b stopped low and high, also -ss and -ff
```

The targets run bench/detector/run or bench/detector/stopped through bench/local, which writes the model header and the cell netlist of the corner. Results go to build/detector/CORNER unless you set DETECTOR_DIR, and DETECTOR_FLAGS passes options to the run (`--workers 1` runs one ngspice at a time). The bench includes spice/zebrel_detector.spice itself. A corner takes about 45 minutes with two ngspice runs at a time. The decks are filled in from templates beside the script:

| Template | Run |
|---|---|
| sweep.spice | transfer sweep, reference selected, one comparison every 20 ns |
| offset.spice | switching point of bb, one bisection in one mode after a late or an early b |
| powerup.spice | toggle after a supply ramp from 0 V, then four comparisons |
| toggle.spice | toggle set to 0 or 1 at the start, then four comparisons |
| stopped.spice | b leads a by 150 ps for three comparisons, then stops low or high while a runs on |

Each input is driven through 1 kohm into its mux, with 100 ps source edges, and every output drives one minimum inverter. The supply comes through 1 ohm and 1 nH with a 5 pF MIM capacitor. The mux on a takes its source on both inputs, as in the core, and so loads it more than the mux on b. The bench therefore measures the edges where they enter the muxes and refers every threshold and switching point to those pins. The unused leg of the mux on b is held low. In the core it carries the other clock, which this bench does not model.

The sweep runs 107 delays of b after a, from -600 to 600 ps (5 ps steps within 50 ps, 10 ps steps to 450 ps), in an order that alternates the sign, with a 10 ps largest step. Each comparison is read at the falling edge of a. The bisections search the b delay at which bb flips to 0.03 ps, with a 2 ps largest step, in reference mode (sel = 1, both inputs on their muxes' in1 legs) and in neighbour mode (sel = 0, both on in0).

## Figures

| Figure | Meaning |
|---|---|
| lsb_ps | slope of a line through the thresholds of counts 1 to 8 on both sides |
| tdc_first_threshold_ps | mean edge difference at which the count reaches 1 |
| arbiter_offset_ps, arbiter_offset_neighbour_ps | b delay at the mux pins at which bb flips, reference and neighbour mode, mean of the two histories |
| arbiter_hysteresis_ps, arbiter_hysteresis_neighbour_ps | difference between the switching points after a late and after an early b |
| arbiter_bisection_width_ps | widest final bisection interval |
| valid_ns | latest change of bb, t0 to t7 or toggle after the later edge |
| toggle_delay_ns, toggle_delay_min_ns | latest and earliest toggle change after the rising edge of b at the detector input |
| toggle_misses | rising edges of b in the sweep after which toggle did not change exactly once before the next one, or changed before it |
| toggle_powerup_flips, toggle_flips_from_0, toggle_flips_from_1 | toggle changes over four rising edges of b after the supply ramp and from each set state |
| bubbles, sign_errors, late_outputs | thermometer bubbles, wrong bb, outputs that changed after the capture edge |
| counts_reached, sweep_points | thresholds found (16 when both sides reach 8), comparisons read |
| bb_running_v, bb_stopped_v, stopped_input_holds | bb before and after b stops low, and 1 when bb and t0 hold (stopped bench) |
| toggle_flips_while_running, toggle_holds_when_stopped | b stopped low: 1 when toggle changes at each of the first three rising edges of b, and 1 when it stays within 10% of the supply and never crosses mid-supply after b stops (stopped bench) |
| toggle_flips_while_running_high, toggle_holds_when_stopped_high | the same with b stopped high (stopped bench) |
| comparisons_when_stopped_low, comparisons_when_stopped_high | rising edges of the sample clock over the 7 rising edges of a after b stops (stopped bench) |
| bb_stopped_high_v, saturated_when_stopped_high | bb with b stopped high, and 1 when t7 is high at the end (stopped bench) |

## Results

All figures come from the schematic with junction areas and estimated wire loads, from `make -f mk/detector.mk detector-CORNER DETECTOR_DIR=build/detector-toggle` (with `DETECTOR_FLAGS="--workers 2"` at tt and ff and `"--workers 1"` at ss) and `make -f mk/detector.mk detector-stopped-CORNER DETECTOR_DIR=build/detector-toggle`, with the toggle flop clocked by b. Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C).

| Figure | tt | ss | ff |
|---|---|---|---|
| lsb_ps | 53.3 | 66.5 | 43.4 |
| tdc_first_threshold_ps | 51.2 | 80.0 | 30.0 |
| count 1 reached, late / early b (ps) | 53.3 / 49.2 | 83.3 / 76.6 | 30.8 / 29.2 |
| count 8 reached, late / early b (ps) | 423 / 427 | 573 / 527 | 333 / 337 |
| arbiter_offset_ps (reference mode) | -0.07 | 0.045 | -0.125 |
| arbiter_offset_neighbour_ps | 0.31 | 0.56 | 0.09 |
| arbiter_hysteresis_ps, reference / neighbour | 0 / 0 | 0.03 / 0 | 0.03 / 0 |
| valid_ns | 1.73 | 2.34 | 1.26 |
| toggle_delay_min_ns to toggle_delay_ns | 0.22 to 0.24 | 0.31 to 0.33 | 0.16 to 0.18 |
| toggle_misses, bubbles, sign_errors, late_outputs | 0 | 0 | 0 |
| toggle flips in four rising edges of b, after the ramp / from 0 / from 1 | 4 / 4 / 4 | 4 / 4 / 4 | 4 / 4 / 4 |
| toggle state after the supply ramp | 0 | 0 | 1 |
| b stopped low: stopped_input_holds, toggle_flips_while_running, toggle_holds_when_stopped | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| b stopped low: comparisons_when_stopped_low | 0 | 0 | 0 |
| b stopped high: toggle_flips_while_running_high, toggle_holds_when_stopped_high | 1, 1 | 1, 1 | 1, 1 |
| b stopped high: comparisons_when_stopped_high, saturated_when_stopped_high | 7, 1 | 7, 1 | 7, 1 |

The LSB at tt lies inside the 35 to 60 ps that the architecture sets. The first threshold is 0.96 LSB at tt, 1.20 LSB at ss and 0.69 LSB at ff, because the start and the stop paths do not scale alike over the corners. At ss the count reaches 7 and 8 beyond 450 ps, where the sweep steps by 50 ps, so those two thresholds are known only to 25 ps. Near zero the sweep steps by 5 ps, so a threshold is known only to 2.5 ps. The two modes differ by 0.38 ps at tt, 0.515 ps at ss and 0.215 ps at ff. A hysteresis of 0.03 ps equals the final bisection interval, so none is resolved. The switching points come from nominal devices and are not the arbiter offset of the specification, which needs the mismatch bench on the extracted arbiter.

With b stopped high, a still strobes a comparison at each of its 7 rising edges after the stop, the count saturates and bb reads 1, while the toggle holds. The toggle changes 0.16 to 0.33 ns after the rising edge of b over the corners. It no longer waits for the later edge, so its delay does not depend on which input leads.
