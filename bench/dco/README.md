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

Each frequency point starts from the held ring (en low, so the operating point is static), raises en at 0.2 ns with a 100 ps edge, skips two rising edges at the tree and averages the period over the next three. The time step is a fiftieth of the expected period, with trap integration and the loop bench's solver options (KLU, reltol 2e-3 and its looser charge and current floors). A point whose period cannot be measured is rerun three times longer, and the bench exits non-zero if it still has none or if any ngspice run fails.

The bench measures both ends (fine code 0 and 63) of all 64 coarse bands, then sweeps the fine code in steps of 8 in the band whose middle lies nearest 600 MHz. A last run holds en low at full code and reports the swing left on the ring node. The points go to dco_table.csv (coarse, fine, mhz) in SIGNOFF_DIR.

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

