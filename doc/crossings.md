# Crossings of the specification's ranges

The locked corners pair the slow process with low supply and high temperature (ss, 1.71 V, 125 C,
high resistors and capacitors) and the fast process with high supply and low temperature (ff,
1.89 V, -40 C, low resistors and capacitors). The crossings below change one locked corner each, so
that every block's shortest bench also sees the pairings that those corners leave out. They run once,
outside CI, with `make crossings`, into build/crossings/CROSSING/BENCH, one bench at a time with at
most two ngspice runs each. Every figure comes from the schematic, with junction areas and estimated
wire loads, and bench/local writes the header that the sign-off command writes for the locked
corner, with the change.

| Crossing | From | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | ss | 1.71 V | -40 C | high |
| ff_hot | ff | ff | 1.71 V | 125 C | low |
| ss_rc_low | ss | ss | 1.71 V | 125 C | low |
| ff_rc_high | ff | ff | 1.89 V | -40 C | high |

## DCO range

bench/dco/range ran at each crossing into build/crossings/CROSSING/dco. Every row of the DCO holds
at every crossing.

| Row, figure | Limit | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| dco_range_low, f_min_mhz | at most 450 | 254.54 | 239.37 | 222.18 | 369.11 |
| dco_range_high, f_max_mhz | at least 750 | 913.23 | 1099.01 | 861.69 | 1460.65 |
| dco_band_overlap, band_overlap_min_pct | at least 1 | 49.32 | 47.01 | 42.17 | 73.86 |

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| coarse_step_min_mhz | 8.63 | 11.61 | 8.69 | 14.95 |
| fine_step_mhz | 0.3169 | 0.4306 | 0.3091 | 0.5966 |
| coarse_600, f_600_mhz | 31, 596.67 | 26, 604.56 | 36, 597.83 | 12, 600.23 |
| power_oscillator_mw | 4.110 | 4.563 | 4.380 | 5.294 |
| tree_rise_ps, tree_fall_ps | 182.0, 144.5 | 116.4, 123.5 | 139.8, 146.4 | 124.4, 100.3 |
| ring_duty_pct | 48.34 | 49.86 | 49.82 | 47.78 |
| hold_swing_v | 0 | 0 | 0 | 0 |
| bench_cpu_s | 110 | 107 | 102 | 120 |

ss with low resistors and capacitors and ff with high ones read within 0.15% of the locked corners'
figures in the sign-off run of revision fd78396 (222.12 and 862.08 MHz at ss, 369.2 and 1462.7 MHz
at ff), which came from the DCO bench's earlier deck, so the passives barely move the oscillator.
Fast and hot at 1.71 V runs close to tt.

## Detector channel

bench/detector/run ran at each crossing into build/crossings/CROSSING/detector. No row of the
specification reads this bench. The channel works at every crossing: both sides reach every count,
and no comparison shows a bubble, a wrong sign, a late output or a missed toggle.

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| lsb_ps | 68.9 | 52.6 | 66.5 | 43.4 |
| tdc_first_threshold_ps | 100.0 | 27.5 | 80.0 | 30.0 |
| count 1 reached, b late and b early (ps) | 103.5, 96.5 | 30.8, 24.2 | 83.3, 76.6 | 30.8, 29.2 |
| count 8 reached, b late and b early (ps) | 573.5, 576.5 | 403.3, 396.7 | 573.3, 526.6 | 333.3, 336.6 |
| arbiter_offset_ps, arbiter_offset_neighbour_ps | -0.060, 0.67 | 0.030, 0.35 | 0.045, 0.56 | -0.140, 0.09 |
| valid_ns | 2.17 | 1.80 | 2.34 | 1.26 |
| toggle_delay_min_ns to toggle_delay_ns | 0.312 to 0.346 | 0.197 to 0.205 | 0.314 to 0.332 | 0.165 to 0.176 |
| counts_reached | 16 | 16 | 16 | 16 |
| bubbles, sign_errors, late_outputs, toggle_misses | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 |
| toggle flips after the ramp, from 0, from 1 | 4, 4, 4 | 4, 4, 4 | 4, 4, 4 | 4, 4, 4 |
| bench_cpu_s | 2349 | 2113 | 2059 | 2161 |

The passives do not move the channel: ss with low resistors and capacitors and ff with high ones
read what the detector bench's runs at ss and ff with nominal passives read (its guide of revision
7d73bb2), the arbiter's switching point within 0.02 ps. Temperature does.
The first TDC threshold spans 27.5 ps (0.52 LSB) at ff_hot to 100.0 ps (1.45 LSB) at ss_cold,
wider than the 30.0 to 80.0 ps of the locked corners, and it sets the detector's gain near lock. No
loop or model run has been made at the crossings, so what that spread does to the limit cycle and the
static error there is not known. At ss_cold counts 7 and 8 lie beyond 450 ps, where the sweep steps
by 50 ps, so they are known to 25 ps.

## Divider and receiver

The divider bench and the receiver bench ran at ss_cold and ff_hot before this record, with a header
that called the kit's .lib section of the process and so kept nominal resistors and capacitors
(their bench guide of revision 7d73bb2). They did not run at ss_rc_low or ff_rc_high.

| Figure | ss_cold | ff_hot |
|---|---|---|
| retime_setup_slack_ps (N = 9, 750 MHz) | 132.9 | 278.8 |
| retime_hold_slack_ps | 643.8 | 452.1 |
| min_phase_band_pct | 40.29 | 40.19 |
| retime_wrong_edges, swept_miscounts | 0, 0 | 0, 0 |
| vth_up_v, vth_down_v | 0.931, 0.711 | 0.983, 0.771 |
| hysteresis_mv | 220 | 213 |
| delay_rise_ps, delay_fall_ps | 787, 947 | 546, 474 |
| edge_rise_ps | 88 | 70 |
| power_uw | 8.9 | 12.9 |

Every divider row holds at both crossings. The receiver's hysteresis stays inside the 150 to 300 mV
that the design sets.

## Not run

The DCO's single-step bench, the divider and receiver at ss_rc_low and ff_rc_high, the transistor
loop and the model were not run at the crossings.
