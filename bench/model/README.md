# Model fit and model bench

The loop model (model/, built as build/bin/zebrel-model) runs on one table file per corner. The
fit, bench/model/fit, measures the blocks on transistors at the corner that the sign-off command or
bench/local hands it, and writes that file. The model bench, bench/model/run, fits the tables and
then runs the model's scenarios, so every figure it prints comes from its own corner. The loop
bench can run the same script at its own corner. No bench reads another bench's results, and the fit
keeps no cache.

Every block is the schematic in spice/, with junction areas and estimated wire loads, taken
through `$SIGNOFF_NETLIST`. The parents zebrel_divider and zebrel_detector are included from
spice/.

## Running it

| Command | What it does |
|---|---|
| `make model-fit CORNER=tt` | fits the tables into build/model-fit/tt/tables.txt |
| `make model-bench CORNER=tt` | fits and runs the model's scenarios, as the sign-off command does |
| `signoff sim signoff/zebrel.toml model --corner tt` | runs the model bench through the sign-off command |
| `make model-cases` | refits tt, ss and ff into tests/cases/model/tables_CORNER.txt |
| `make model-fit-check CORNER=tt` | also measures every coarse code and prints how well the sparse codes interpolate |

The fit prints each figure as `name = value` (MHz and ps, as the names say) and exits non-zero
when a run fails or a measurement is missing. The model bench needs build/bin/zebrel-model, which
`make build` makes.

## Block runs

Each run feeds the supply through 1 ohm and 1 nH, with zebrel_decap on the node, and drives every
digital input through a kit poly resistor of about 1 kohm, the source resistance of a logic output.
Every run uses trap with the loop's 30 ps largest step and the loop deck's solver options, because
the simulated frequency of a ring moves with the step. Several points share one transient, so one
ngspice process carries many points, and at most two processes run at once.

| Run | Blocks | Stimulus | Gives |
|---|---|---|---|
| oscillator_first | zebrel_dco, zebrel_outbuf, 200 fF tree | fine 0 and 63 at coarse 0, 8, 16 to 56 and 63, at least 2.5 ns to settle and 3 cycles each | band ends |
| oscillator_second | same | fine 0 and 63 at the two bands either side of the band nearest 600 MHz, then fine 0, 8 to 56 and 63 in that band, 6 cycles each | band ends near 600 MHz, fine sweep, tree delay |
| clocks | zebrel_outbuf driven at 600 MHz with 250 ps edges, 200 fF tree, zebrel_divider, zebrel_retime; zebrel_schmitt | N from 9 to 15, 3 N + 2 cycles each; a 50 MHz reference with 3 ns edges through 50 ohm | divider phases and delay, receiver delay |
| detector_first | two zebrel_mux as in zebrel_core, zebrel_detector | a and b with 100 ps edges and 20 fF of wire, one comparison every 7 ns | coarse sweep of t_b - t_a |
| detector_second | same | points inside the brackets of the first sweep | arbiter and TDC thresholds |

Every output of the detector drives a logic input and 5 fF of wire. clk_fb drives a channel mux,
the logic clock root and 20 fF, and ref_clk drives the channel mux, the clock root and 20 fF.

## Records

| Record | How it is measured |
|---|---|
| `dco_point C F HZ` | rising edges at the far end of the tree over the settled part of each point |
| `tree_delay_s` | ring node crossing half the supply to the tree's rising edge, in the swept band. The tree rises after the falling edge of the ring node, and the record names that edge. |
| `divider_delay_s` | tree_fb edge that clocks the retime to the clk_fb rising edge, mean over every N. The retime samples on the falling edge of tree_fb, and the record names that edge. |
| `divider_phase N H L` | DCO cycles counted while clk_fb is high and low, in every whole clk_fb cycle after the modulus has settled |
| `receiver_delay_s` | ref_in at half the supply to the ref_clk rising edge |
| `mux_delay_s` | mux input to detector input, the mean of both sides. The comment gives each side. |
| `arbiter_switch_s` | t_b - t_a at which bb changes, taken at the mux inputs |
| `arbiter_bb_when_a_leads` | bb read for every comparison in which b trails a by more than 150 ps, and the opposite level checked for b leading |
| `tdc_threshold_s S K T` | least t_b - t_a, in magnitude, at which the count of ones reaches K, on each side, at the mux inputs |
| `detector_valid_s` | the latest change of bb, t0 to t7 or toggle after the later detector input edge, over every comparison |
| `link_delay_s`, `link_mismatch_sigma_s` | estimate, see below |

Every t_b - t_a in the tables is taken at the mux inputs, so the model can add `mux_delay_s` to
both sides. The fit sets each delay at the sources and adds the mean skew between the two mux
inputs, which it measures over every comparison (about -1.6 ps, from the second mux input that
clk_fb drives). A step such as a threshold is placed in the middle of the interval between
readings that has the fewest readings on the wrong side, and the count of such readings is
printed (`arbiter_misreads`, `tdc_misreads`).

## Fitted figures

`make model-cases` gave these figures (schematic, one fit at each corner). Delays are in ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band nearest 600 MHz, fine code for 600 MHz | 22, 38.7 | 36, 38.5 | 12, 32.0 |
| Fine step in that band | 0.426 MHz | 0.308 MHz | 0.598 MHz |
| Tree delay | 240.0 | 286.7 | 201.2 |
| Divider delay, from the falling edge of tree_fb | 266.2 | 338.5 | 208.4 |
| clk_fb high and low DCO cycles, N = 9 to 15 | 4/5, 5/5, 6/5, 6/6, 7/6, 8/6, 9/6 | same | same |
| Receiver delay | 546.5 | 759.3 | 383.3 |
| Mux delay | 128.2 | 164.5 | 103.2 |
| Arbiter switching point | -0.11 | 0.82 | 0.01 |
| First TDC threshold, b late and b early | 44.4, 47.6 | 72.3, 71.7 | 11.4, 14.4 |
| Eighth TDC threshold, b late and b early | 426.4, 429.6 | 546.3, 549.7 | 346.5, 349.5 |
| Outputs valid after the later edge | 1755 | 2367 | 1290 |

bb reads 0 when a leads at every corner. The first sweep brackets each TDC threshold within
24 ps, and the second places the first threshold within 4 ps and the others within 8 ps.

## Choices and checks

The band ends are measured at 9 coarse codes and interpolated between them. To check that this is
enough, `make model-fit-check CORNER=tt` measured all 64 codes in one run (build/model-fit/check-tt).
The sparse codes interpolate every band end within 0.18 of the local coarse step, and the worst
error sits at coarse 10, where the 5-code step pattern of the ring peaks. The bands within two
codes of the band nearest 600 MHz are measured directly.

A fit repeats its decks exactly, so two fits at one corner print the same figures. The check run
above placed its windows differently, and near 600 MHz it agreed with a fit within 0.07 MHz, about
a sixth of a fine step. Far from 600 MHz, where only 3 cycles are measured after a jump of 8 codes,
the two agreed within 0.85 MHz, a fifteenth of a coarse step.

The divider and retime are left out of the oscillator runs, as in the loop bench's own fit. With
them, one point at coarse 22 and fine 32 read 0.08 MHz lower (0.2 of a fine step) and the run took
nearly twice the CPU time.

The detector runs compare every 7 ns instead of every 20 ns. Runs of the same delays with 7 ns
and with 20 ns comparisons gave the same signs and counts, and settling times within 1 ps, at tt
and ss (build/model-fit/dev). The fit fails if any output changes after an input has fallen, which
would show that 7 ns is too short.

The comparisons run from the widest delay on each side in to zero, so each one follows a slightly
wider one of the same sign, as during pull-in. After a comparison in which a led with a count of
one or more, the detector reads a count of one for some delays with b leading by 24 to 34 ps, and
the minus side's first threshold then falls from about 48 ps to about 24 ps (see the failure note
"First TDC threshold of the model fit moved with the sweep order"). The tables hold the threshold of
the pull-in order, and the model does not carry that history.

The link records stand for the driver and wire that carry clk_fb to a neighbour's input and the
copy on the channel's own input. zebrel_node does not exist yet, so they are an estimate and no
simulation: a driver like the retime's output stage into about 300 um of metal 2 gives about
80 ps, and 2 ps stands for the mismatch between a link and its copy. They must be replaced by
measured figures once zebrel_node is drawn in SPICE.

## Model bench

bench/model/run runs the fit, then the model's scenarios cold, mesh2 (500 seeded 2x2 starts),
relock, mesh4, margins, sweep, drift and stopped against the fitted tables. It passes every
numeric figure of the fit and the model through. Text lines of the model, such as each missed
start with its seed, are printed as plain lines. It adds `margin_least_deg`, the least margin over
every mode that margins prints, and `bench_cpu_s`, the CPU time of the fit and the model together.

A scenario that fails (the model exits non-zero, or prints a line that cannot be read) prints
none of its figures, and the bench goes on with the next one. The rows of that scenario are then
not measured, so they fail, while the rows of the other scenarios are judged. The bench names the
failed scenarios and the missing row figures at its end, and prints `scenarios_failed`, the
number of scenarios that failed to run (0 in a normal run). It exits non-zero only when the fit
fails or the model tool is missing. A planted fault that stops the loop locking, such as swapped
arbiter grants, therefore reads as a missed mesh_start row rather than as a bench that gave no
value. The cold scenario leaves out `fine_per_coarse_error_codes` and `cold_lock_us_worst` when
no cold start locked.

| Figure | Row |
|---|---|
| `mesh_good_starts` | mesh_start |
| `relock_us` | relock (stretch) |
| `mesh4_neighbour_error_ps` | mesh_neighbour_error (stretch) |
| `margin_least_deg` | model_phase_margin, at least 45 degrees |
| `sweep_worst_pp_ps` | model_limit_cycle_sweep, at most 45 ps |
| `drift_excursion_ps`, `drift_lol` | model_band_change_excursion (at most 50 ps), model_band_change_lol |
| `stopped_lol`, `stopped_feeds_zero` | model_stopped_neighbour_lol, model_stopped_neighbour_zero |
| `fine_per_coarse_error_codes` | model_fine_per_coarse_error (gates nothing) |
| `scenarios_failed` | scenarios that failed to run, 0 |

The model bench prints no `random_jitter_ps`, so the random jitter row stays unmeasured.

## CPU time

One run of `signoff sim signoff/zebrel.toml model` at each corner, with the tables fitted from the
final TDC netlist, took the CPU times below (seconds). Other runs shared the machine at a load near
10 of 8 cores, so these times move with what else runs.

| Corner | fit_cpu_s | mesh2_cpu_s | mesh2 a start | Other scenarios | bench_cpu_s |
|---|---|---|---|---|---|
| tt | 240.0 | 169.2 | 0.339 | 5.0 | 412.2 |
| ss | 221.4 | 173.4 | 0.347 | 5.5 | 397.9 |
| ff | 261.0 | 198.0 | 0.396 | 6.2 | 462.9 |

Nearly all of mesh2 is the Verilated logic on the rising edge of clk_fb. A profile of two starts
at tt (valgrind callgrind) put 88% of the instructions in the logic and about 70% in the six
38-bit carry trees of the PI filter, which Verilator unrolls into one update of a whole word for
every bit of every level. The enable-pair check and the detector updates took under 3%. With the
carry trees written as whole-word shifts (same sums, checked on 200000 random pairs) a copy of the
model ran 3.4 times fewer instructions a start and printed the same mesh2 figures for 20 seeds.
The logic now has its carry levels written that way (tb_pi compares them with a plain adder on
200000 random sums). With the ff table, the 500 starts of mesh2 then took 66 s of CPU against
198 s before, with the same figures (`zebrel-model mesh2`, model). With the closed-loop coarse
step as well, mesh2 took 80, 82 and 86 s at tt, ss and ff (`zebrel-model mesh2` with the tables
of tests/cases/model/). The table above was taken before both changes.
