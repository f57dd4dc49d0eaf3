# Detector channel bench

bench/detector/run simulates zebrel_detector behind its two channel muxes at one corner. a (clk_fb)
drives both inputs of its mux, as in the core, and b drives the selected leg of the other, whose
unused leg is held low. Each input comes through 1 kohm with 100 ps source edges, every output
drives one minimum inverter, and the supply comes through 1 ohm and 1 nH with a MIM capacitor. The
mux on a carries more load, so every threshold and switching point is referred to the mux input
pins. The bench is not in the sign-off run, where the model fit measures the detector.

| Deck | Run |
|---|---|
| sweep.spice | 107 delays of b after a from -600 to 600 ps (5 ps steps within 50 ps, 10 ps to 450 ps, then 50 ps), alternating in sign, one comparison every 20 ns read at the falling edge of a, 10 ps largest step, reference selected, in two runs |
| offset.spice | the b delay at which bb flips, bisected to 0.03 ps with a 2 ps largest step, after a late and after an early b, in both modes |
| powerup.spice, toggle.spice | toggle over four rising edges of b after a supply ramp, and from each set state |
| stopped.spice | b leads a by 150 ps for three comparisons, then stops low or high while a runs on (bench/detector/stopped) |

## Figures

| Figure | Meaning |
|---|---|
| lsb_ps, tdc_first_threshold_ps | slope of a line through the thresholds of counts 1 to 8 on both sides, and the mean threshold of count 1 |
| arbiter_offset_ps, arbiter_offset_neighbour_ps | b delay at which bb flips, mean of the two histories, in each mode |
| arbiter_hysteresis_ps, arbiter_hysteresis_neighbour_ps, arbiter_bisection_width_ps | difference between the two histories, and the widest final bisection interval |
| valid_ns | latest change of an output after the later edge |
| toggle_delay_ns, toggle_delay_min_ns | latest and earliest toggle change after the rising edge of b |
| toggle_misses, bubbles, sign_errors, late_outputs | comparisons whose toggle did not change once, with a thermometer bubble, a wrong bb, or an output change after the capture edge |
| toggle_powerup_flips, toggle_flips_from_0, toggle_flips_from_1 | toggle changes over four rising edges of b |
| counts_reached, sweep_points | thresholds found (16 when both sides reach 8), comparisons read |
| bench_cpu_s | CPU of the bench and its ngspice runs |

bench/detector/stopped prints these:

| Figure | Meaning |
|---|---|
| bb_running_v, bb_stopped_v, stopped_input_holds | bb before and after b stops low, and 1 when bb and t0 hold |
| toggle_flips_while_running, toggle_holds_when_stopped, and both with _high | 1 when the toggle changes at each of the first three comparisons, and 1 when it holds after the stop |
| comparisons_when_stopped_low, _high, bb_stopped_high_v, saturated_when_stopped_high | comparisons after the stop, and bb and t7 held high with b stopped high |

## Commands

| Command | What it runs |
|---|---|
| `make detector-tt` (also `-ss`, `-ff`) | bench/detector/run into build/detector/CORNER |
| `make detector-stopped-tt` (also `-ss`, `-ff`) | bench/detector/stopped into build/detector/stopped-CORNER |
| `make crossings` | the DCO range and this bench at the four crossings, into build/crossings |

DETECTOR_DIR sets another folder, and `DETECTOR_FLAGS="--workers 1"` runs one ngspice at a time.
