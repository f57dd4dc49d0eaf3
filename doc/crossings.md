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

## Loop model

The model fit ran at ss_cold and ff_hot (`bench/local --name CROSSING ... bench/model/fit --divide
12`, into build/crossings-model/CROSSING, revision d0fef90, 275 and 303 s of CPU), and the model's
scenarios ran on those tables with the logic of that revision. These are the crossings with the
widest and the narrowest first TDC threshold. Every figure is from the model.

| Row, figure | Limit | ss_cold | ff_hot |
|---|---|---|---|
| model_limit_cycle_sweep, sweep_worst_pp_ps | at most 45 | 34.74 (N = 12) | 38.59 (N = 9) |
| model_phase_margin, margin_least_deg | at least 45 | 54.21 | 52.56 |
| mesh_start, mesh_good_starts of 500 | at least 498 | 500 | 498 |
| model_band_change_excursion, drift_excursion_ps | at most 50 | 31.10 | 105.70 |
| model_band_change_lol, drift_lol | 0 | 0 | 0 |
| relock (stretch), relock_us | at most 5 | 3.725 | 3.725 |
| mesh_neighbour_error (stretch), mesh4_neighbour_error_ps | at most 60 | 117.30 | 55.79 |
| model_stopped_neighbour_lol, _zero | 1, 1 | 1, 1 | 1, 1 |
| model_fine_per_coarse_error (stretch), codes | within ±6 | -4.17 | -2.59 |
| cold_lock_us_worst | | 138.22 | 168.42 |

The wide first threshold at ss_cold leaves the loop's margin, limit cycle and band change inside
their rows. Two rows fail or meet their limit exactly at ff_hot, and both are listed:

- The band change excursion reads 105.70 ps drifting up (77 to 106 ps over the four offsets, 25
  to 28 ps drifting down), for the same reason as at ss: the node can probe only one of the two
  band pairs around its locked code, and the other carries the step of its neighbour pair into
  the first change (failure note "Band change excursion in either direction").
- mesh_start reads 498, the row's limit, with misses at seeds 314 and 479. In both, node (1,0)
  (at coarse 25, fine 32 to 37) made its second closed-loop probe downwards with the 28.8-code
  step measured on the pair above, while the pair below needs 33.9 codes at ff_hot. x clamped at 63,
  the node's clk_fb slipped by about 75 ps a cycle while its links were on, and its follower
  (1,1) raised lol within 20 cycles. The logic before the second probe (revision 82cecae) reads
  both seeds good. The room check of the second probe allows two codes for the difference
  between the two pairs, and at ff_hot neighbouring coarse steps differ by 5 codes.

The ff_hot fit first failed because its detector run took ff's guess of the comparison timing,
which is too short when hot at 1.71 V. The first run now takes the slow corner's guess at every
corner that is not locked.

## Not run

The DCO's single-step bench, the divider and receiver at ss_rc_low and ff_rc_high, the transistor
loop at any crossing, and the model at ss_rc_low and ff_rc_high were not run.
