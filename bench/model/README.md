# Model fit and model bench

bench/model/fit measures the blocks on transistors at the corner that the sign-off command or
bench/local hands it, and writes the model's table file. `--divide N` (9 to 15, default 12) sets the
target, N x 50 MHz, and the feedback divider of the oscillator runs. Every run feeds the supply
through 1 ohm and 1 nH with zebrel_decap, drives every digital input through the logic's drive, and
uses trap with the loop's 30 ps step and solver options. At most two ngspice runs go at once.

The clocks and detector runs carry the loop bench's logic loads on vdd (bench/loop/loads.spice with
the flop counts of bench/loop/logic_flops.spice, both included as they are). The clock tree roots
sit on clk_fb and ref_clk and the capture inputs on the detector's outputs, so the logic's clock
charge is drawn from vdd at each run's own clock edges, as in the loop. clk_half is tied low in
the detector runs, which have no divider.

| Runs | Blocks | Gives |
|---|---|---|
| held, then one run a code | DCO-point deck of bench/lib with the divider at N, retime and clock loads (feedback.spice) | `dco_point` at fine 0 and 63 of every eighth band, band 63 and two bands either side of the target band, that band's fine sweep and codes within 4 of the target's code, `tree_delay_s` |
| clocks | zebrel_outbuf at 600 MHz into the tree, divider and retime, N = 9 to 15 in turn, zebrel_schmitt at 50 MHz with 3 ns edges, both muxes and zebrel_detector | `divider_phase`, `divider_delay_s`, `receiver_delay_s` |
| detector_first, _grid, _halves, _rest | both zebrel_mux and zebrel_detector on clk_fb and ref_clk, every second point of a grid (0, 5 to 20 ps, every 24 ps to 672 ps), then the grid inside each bracket, then refining points | `mux_delay_s`, `arbiter_switch_s`, `arbiter_bb_when_a_leads`, `tdc_threshold_s`, `detector_valid_s` |

Each oscillator run starts from the held run's divider state, merges the DCO units that hold one
level, and fails if their enables part. A frequency is the mean over falling edges of the ring node
from 4.3 ns on, over N cycles in the target band and 3 elsewhere. The detector's first comparison
starts at 12 ns, once vdd has settled from the flops' reset, and each later one once the outputs
have settled, the TDC line has cleared and vdd is back within 5 mV of that first level. Every delay in the tables is taken at
the mux inputs. The link records are an estimate (80 ps, 2 ps sigma) until zebrel_node exists.

bench/model/run fits at N = 12 and runs the model's scenarios cold, mesh2 (500 seeded 2x2 starts),
relock, mesh4, margins, sweep, drift and stopped. A scenario that fails prints none of its figures,
so its rows read unmeasured while the others are still judged.

## Figures

| Figure | Meaning |
|---|---|
| band_target, fine_target, fine_step_mhz | band nearest the target, its fine code for the target, and its mean fine step |
| dco_cC_fF_mhz, tree_delay_ps, divider_delay_ps, receiver_delay_ps, mux_delay_ps, arbiter_switch_ps, tdc_plus_kK_ps, tdc_minus_kK_ps | the records, in MHz and ps |
| arbiter_misreads, tdc_misreads | fit readings on the wrong side of a step |
| mesh_good_starts, relock_us, mesh4_neighbour_error_ps | rows mesh_start, relock, mesh_neighbour_error |
| margin_least_deg, sweep_worst_pp_ps, drift_excursion_ps, drift_lol, stopped_lol, stopped_feeds_zero, fine_per_coarse_error_codes | the model's own rows |
| scenarios_failed, fit_cpu_s, bench_cpu_s | scenarios that failed to run, and CPU |

## Commands

| Command | What it runs |
|---|---|
| `signoff sim signoff/zebrel.toml model --corner tt` | the bench as the sign-off command runs it |
| `make model-fit CORNER=tt FIT_DIVIDE=12` | the fit into build/model-fit/CORNER |
| `make model-fit-check CORNER=tt` | the fit with every coarse code, and the interpolation error |
| `make model-cases` | the fit at tt, ss and ff into tests/cases/model |
| `make model-bench CORNER=tt` | the fit and the scenarios into build/model-bench/CORNER |
