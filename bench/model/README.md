# Model fit and model bench

bench/model/fit measures the blocks on transistors at the corner that the sign-off command or
bench/local hands it, and writes the model's table file. bench/model/run fits the tables and then
runs the model's scenarios on them. Every run feeds the supply through 1 ohm and 1 nH with
zebrel_decap, drives every digital input through the logic's drive, and uses trap with the loop's
30 ps largest step and solver options, because the step moves a ring's simulated frequency. At
most two ngspice runs go at once.

`--divide N` (9 to 15, default 12) sets the target, N x 50 MHz, and the feedback divider of the
oscillator runs.

| Runs | Blocks | Gives |
|---|---|---|
| held, then one run a code | the DCO-point deck of bench/lib, with zebrel_divider at N, zebrel_retime, and the loop's loads on clk_fb and clk_half (feedback.spice) | `dco_point` at fine 0 and 63 of coarse 0, 8 to 56 and 63 and of the bands next to the target band, the fine sweep of that band and every fine code within 4 of the target, `tree_delay_s` |
| clocks | zebrel_outbuf driven at 600 MHz, the tree, divider and retime at N = 9 to 15 in turn, zebrel_schmitt with a 50 MHz reference of 3 ns edges through 50 ohm | `divider_phase`, `divider_delay_s`, `receiver_delay_s` |
| detector_first, _grid, _halves, _rest | both zebrel_mux and zebrel_detector, a and b with 100 ps edges, every second point of a grid (0, 5 to 20 ps and every 24 ps out to 672 ps), then the grid inside each bracket, then its refining points | `mux_delay_s`, `arbiter_switch_s`, `arbiter_bb_when_a_leads`, `tdc_threshold_s`, `detector_valid_s` |

Each oscillator run starts from the held ring, merges the DCO units that hold one level, and checks
that their enables kept one level. The held run's state of the divider, the retime and their loads
is the initial condition of every code's run. A frequency is the mean over the falling edges of the ring node (each placed by a cubic
through four samples) from the first one after 4.3 ns, over N cycles for the fine codes near the
target and 3 cycles for the others. The detector runs start each comparison once the outputs have
settled and the TDC line has cleared, and fail if an output changes after an input falls or the
line end sits above a tenth of the supply before the next comparison. Each side runs from its widest
delay in to zero, as during pull-in. Every delay in the tables is taken at the mux inputs. The link
records are an estimate (80 ps, 2 ps sigma) until zebrel_node exists.

## Figures

| Figure | Meaning |
|---|---|
| band_target, fine_target, fine_step_mhz | band nearest the target, its fine code for the target, and its mean fine step |
| fine_local_step_min_mhz, fine_local_step_max_mhz | least and largest single fine step near the target |
| dco_cC_fF_mhz, tree_delay_ps, divider_delay_ps, receiver_delay_ps, mux_delay_ps | the records, in MHz and ps |
| arbiter_switch_ps, tdc_plus_kK_ps, tdc_minus_kK_ps, arbiter_misreads, tdc_misreads | the detector records, and readings on the wrong side of a step |
| fit_GROUP_cpu_s, fit_GROUP_runs, fit_cpu_s | CPU of each group of runs, their count, and of the whole fit |
| mesh_good_starts, relock_us, mesh4_neighbour_error_ps | rows mesh_start, relock and mesh_neighbour_error |
| margin_least_deg, sweep_worst_pp_ps | least margin over every mode, worst limit cycle over the integrator fraction (model_phase_margin, model_limit_cycle_sweep) |
| drift_excursion_ps, drift_lol, stopped_lol, stopped_feeds_zero, fine_per_coarse_error_codes | the model's band-change, stopped-neighbour and FINE_PER_COARSE rows |
| scenarios_failed, bench_cpu_s | scenarios that failed to run (their rows then read unmeasured), CPU of the whole bench |

## Commands

| Command | What it runs |
|---|---|
| `signoff sim signoff/zebrel.toml model --corner tt` | the model bench as the sign-off command does |
| `make model-fit CORNER=tt FIT_DIVIDE=12` | the fit into build/model-fit/CORNER/tables.txt |
| `make model-fit-check CORNER=tt` | the fit with every coarse code measured, and how well the sparse codes interpolate |
| `make model-cases` | the fit at tt, ss and ff into tests/cases/model/tables_CORNER.txt |
| `make model-bench CORNER=tt` | the fit and the scenarios into build/model-bench/CORNER |
