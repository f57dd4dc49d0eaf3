# DCO bench

The bench measures the tuning of zebrel_dco at one corner. It places the DCO with zebrel_outbuf driving a 200 fF kit MIM capacitor (the local tree) and zebrel_decap on the DCO supply. Each supply is fed from its own source through 1 ohm and 1 nH, so the power of the DCO and of the buffer can be told apart. Every enable, and en, is driven from an ideal source through a kit poly resistor of about 1 kohm (sky130_fd_pr__res_generic_po, 0.33 by 5.7 um).

## Running it

The sign-off command runs `bench/dco/dco_bench.py` once per corner as a command bench. It reads SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST, writes its decks and logs in SIGNOFF_DIR and runs up to four ngspice processes at once (DCO_BENCH_JOBS sets another count).

Outside the sign-off command, `bench/dco/run_corner.sh CORNER [FOLDER]` writes the model header and the netlist of the leaf cells and runs the bench. The make targets in mk/dco.mk wrap it:

| Target | Runs |
|---|---|
| `make -f mk/dco.mk dco-tt` | the bench at tt in build/dco/tt |
| `make -f mk/dco.mk dco-corners` | the bench at tt, ss and ff in build/dco/CORNER |
| `make -f mk/dco.mk dco-plot` | the tt bench, then doc/plots/dco_tuning.png from its table |

## Method

Each code is one transient from the held ring. The enables are set with `alter` and the operating point is solved with en low. en rises at 0.2 ns with a 100 ps edge, the bench skips the first rising edge at the tree and averages the period over the next three (rises 2 to 5). The time step is a fiftieth of 1.2 times the guessed period, where the guess is a straight line in the coarse code, with trap integration and the loop bench's solver options (KLU, reltol 2e-3 and its looser charge and current floors). The deck is the template `dco_bench.spice`, which the script fills in.

A transient stops at 1.05 times the fifth rise of an earlier code in the same run, scaled by the ratio of their guesses. That code has the same fine code, or else the same coarse code and a lower fine code, so it runs slower. The first code of a run has no such code and stops at 0.5 ns plus 7.2 guessed periods. Because the time step does not depend on the stop time, the measured rises are those that a run to the fallback length gives. A code without a measured period is rerun with three times that fallback length, and the bench exits non-zero if it still has none or if any ngspice run fails.

The codes are sorted and split into runs of neighbouring codes with about equal simulated time, with at least 32 codes a run, because loading the kit costs 6 to 12 s of CPU a run. The band ends take up to four runs, and the fine sweep and the hold run share one.

Note that stepping the enables through many codes in one transient does not save time here. At tt the first period after a code step read up to 0.3% away from the settled frequency, and one that began 1.5 ns after the step still read 0.07% low, so a step needs as many skipped cycles as a start from the held ring.

The bench measures both ends (fine code 0 and 63) of all 64 coarse bands, then sweeps the fine code in steps of 8 in the band whose middle lies nearest 600 MHz. A last transient holds en low at full code and reports the swing left on the ring node. The points go to dco_table.csv (coarse, fine, mhz) in SIGNOFF_DIR. The bench prints the CPU time of its ngspice runs as it finishes.

## Figures

| Figure | Meaning |
|---|---|
| f_min_mhz, f_max_mhz | lowest and highest frequency over the measured codes |
| band_overlap_min_pct | least of (f(k, 63) - f(k+1, 0)) / (f(k+1, 0) - f(k, 0)) x 100 over k = 0 to 62 |
| band_overlap_min_code | the k where that least overlap occurs |
| fine_step_mhz | mean fine step of the band nearest 600 MHz, (f(k, 63) - f(k, 0)) / 63 |
| fine_step_min_mhz, fine_step_max_mhz | smallest and largest mean step between the swept fine codes |
| coarse_step_mhz | mean coarse step at fine code 0, (f(63, 0) - f(0, 0)) / 63 |
| coarse_step_min_mhz, coarse_step_max_mhz | smallest and largest single coarse step at fine code 0 |
| coarse_600 | coarse code whose band middle is nearest 600 MHz |
| f_600_mhz | frequency at that coarse code and fine code 32 |
| power_dco_mw, power_outbuf_mw | supply power of the DCO (with the decap) and of the buffer at that point |
| tree_rise_ps, tree_fall_ps | 10 to 90% edges at the tree capacitor at that point |
| ring_duty_pct | high time of the DCO output node at that point |
| hold_swing_v | peak-to-peak swing of the DCO output from 5 to 20 ns with en low and every unit on |

The plot script `plot_tuning.py TABLE PNG` draws the band ends and the fine sweep from a table. It needs matplotlib.

## Single steps

`dco_bench.py --steps` is the short bench `dco_steps`. It measures the frequency at coarse codes 15 to 26 with fine code 0, and at fine codes 26 to 37 in band 24, one code apart, on the same circuit and with the same method as the band ends. Eleven consecutive single steps of each array show a step pattern that repeats every five units, which the band ends and the 8-code fine sweep cannot. It prints the smallest and largest single step of each array (coarse_single_step_min_mhz, fine_single_step_min_mhz and so on) with the code where the smallest lies. The rows dco_coarse_monotonic and dco_fine_monotonic hold both smallest steps above zero, and the planted fault with swapped enables on coarse unit 20 is aimed at the coarse row, because a fault reruns its rows at every corner.

## Results

The figures below come from the schematic, in one run of `signoff sim signoff/zebrel.toml dco --corner CORNER` and one of `... dco_steps --corner CORNER` at each corner, with DCO_BENCH_JOBS=1 on a shared machine. The CPU time is the user time of the whole command.

| Figure | tt | ss | ff |
|---|---|---|---|
| f_min_mhz | 285.26 | 222.12 | 369.2 |
| f_max_mhz | 1123.7 | 862.08 | 1462.7 |
| band_overlap_min_pct (code) | 55.422 (4) | 41.267 (4) | 74.141 (4) |
| coarse_step_min_mhz, coarse_step_max_mhz | 11.319, 15.924 | 8.6818, 11.97 | 15.063, 20.741 |
| fine_step_mhz | 0.4271 | 0.3104 | 0.6008 |
| coarse_600, f_600_mhz | 22, 597.48 | 36, 598.2 | 12, 600.43 |
| power_dco_mw, power_outbuf_mw | 4.209, 0.5089 | 3.9105, 0.521 | 4.6223, 0.5386 |
| tree_rise_ps, tree_fall_ps | 118.78, 121.6 | 160.31, 174.33 | 94.845, 84.444 |
| ring_duty_pct | 48.578 | 49.833 | 47.73 |
| coarse_single_step_min_mhz (code) | 12.163 (25) | 9.3851 (25) | 15.78 (25) |
| fine_single_step_min_mhz (code) | 0.3197 (26) | 0.1309 (28) | 0.5146 (36) |
| CPU of dco, s | 482 | 366 | 544 |
| CPU of dco_steps, s | 88 | 63 | 102 |

Run beside them on the same netlists, a bench that takes every transient to 0.5 ns plus 7.2 guessed periods and loads the kit once for each split of the codes gave the same figures to every printed digit, with 1.4 to 1.6 times the CPU for dco and 1.35 to 1.7 times for dco_steps. With the planted fault dco_swapped_enables applied, dco_steps at tt reads coarse_single_step_min_mhz = -12.2012 at code 20, so the row dco_coarse_monotonic fails.
