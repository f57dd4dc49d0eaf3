# DCO bench

The bench measures the tuning of zebrel_dco at one corner on the DCO-point deck of bench/lib
(dco_point.spice). The deck places the oscillator as the core does, with zebrel_outbuf driving the
200 fF tree load, both on vdd_dco with zebrel_decap_dco, and every enable and en driven through the
logic's drive (both from bench/lib/loads.spice) from the logic's high level. Each of the core's pins,
vdd with zebrel_decap and vdd_dco, comes through its own 1 ohm and 1 nH.

Each code is one run from the held ring. The units that hold one level are merged into one unit per
stage, kind and level, and the run fails if the merged enables part. en rises at 0.2 ns, and the
frequency is taken from rises 2 to 5 of the tree. The time step is a sixtieth of a period guessed
from the coarse code and the process, and a run that ends before its fifth rise runs again three
times longer. Two runs go at once.

bench/dco/range measures both ends of all 64 bands, then fine codes 8 to 56 in steps of 8 in the
band whose middle lies nearest 600 MHz. It then runs fine code 32 of that band with vdd_dco 20 mV
above and below the corner's supply, and with the logic's high level at the enables moved the same
way, and holds en low at full code in a last run. It writes dco_table.csv (coarse, fine, MHz) into
the run folder. bench/dco/steps measures coarse codes 15 to 26 at fine 0 and fine codes 26 to 37 in
band 24, one code apart, which shows a step pattern that repeats every five units.

## Figures

| Figure | Meaning |
|---|---|
| f_min_mhz, f_max_mhz | lowest and highest frequency over the measured codes (rows dco_range_low, dco_range_high) |
| band_overlap_min_pct, band_overlap_min_code | least of (f(k, 63) - f(k+1, 0)) / (f(k+1, 0) - f(k, 0)) x 100, and its k (row dco_band_overlap) |
| fine_step_mhz, fine_step_min_mhz, fine_step_max_mhz | (f(k, 63) - f(k, 0)) / 63 in the band nearest 600 MHz, and the least and largest mean step between its swept codes |
| coarse_step_mhz, coarse_step_min_mhz, coarse_step_max_mhz | mean, least and largest coarse step at fine 0 |
| coarse_600, f_600_mhz | band nearest 600 MHz, and its frequency at fine 32 |
| power_oscillator_mw, tree_rise_ps, tree_fall_ps, ring_duty_pct | supply power of the oscillator and its buffer, 10 to 90% tree edges and ring duty at that point |
| hold_swing_v | swing left on the ring node from 5 to 20 ns with en low |
| pushing_mhz_per_v | frequency change for 1 V on vdd_dco, from the runs 20 mV either side |
| enable_pushing_mhz_per_v | frequency change for 1 V on the logic's high level at en and the enables, with vdd_dco held |
| supply_per_fine_step_mv | change of vdd_dco that moves the frequency by one mean fine step |
| coarse_single_step_min_mhz, fine_single_step_min_mhz | least single step of each array, with its code (steps, rows dco_coarse_monotonic, dco_fine_monotonic) |
| coarse_single_step_max_mhz, fine_single_step_max_mhz | largest single step of each array (steps) |
| bench_cpu_s | CPU of the bench and its ngspice runs |

## Commands

| Command | What it runs |
|---|---|
| `signoff sim signoff/zebrel.toml dco --corner tt` | bench/dco/range as the sign-off command does (`dco_steps` for bench/dco/steps) |
| `make dco-tt`, `make dco-corners` | bench/dco/range at tt, or at tt, ss and ff, into build/dco/CORNER |
| `make dco-steps CORNER=tt` | bench/dco/steps into build/dco-steps/CORNER |
| `make dco-plot` | the tt range, then doc/plots/dco_tuning.png (needs matplotlib) |
| `make crossings` | bench/dco/range and the detector bench at the four crossings, into build/crossings |
| `make supply-impedance CORNER=tt` | bench/dco/supply, an AC run of each pin with its 1 ohm, 1 nH and decap, into build/supply/impedance-CORNER |

bench/dco/supply prints, for each pin, the decap's capacitance at 10 MHz (`_decap_pf`), its series
resistance at the pin's resonance (`_decap_esr_ohm`), the resonance of 1 nH with that capacitance
(`_resonance_mhz`), the Q of the series loop with the pin's 1 ohm (`_q`), and the largest impedance
seen at the pin with its frequency (`_peak_ohm`, `_peak_mhz`).
