# Model fit and model bench

The loop model (model/, built as build/bin/zebrel-model) runs on one table file per corner. The
fit, bench/model/fit, measures the blocks on transistors at the corner that the sign-off command or
bench/local hands it, and writes that file. The model bench, bench/model/run, fits the tables and
then runs the model's scenarios, so every figure it prints comes from its own corner. The loop
bench runs the same script at its own corner.

The fit takes `--divide N` (9 to 15, default 12). It measures its fine sweep and its single fine
codes around N x 50 MHz, with the feedback divider of the oscillator runs at N, and prints
`band_target`, `fine_target` and `fine_step_mhz` for that frequency. Every ngspice run is simulated
afresh, since benches share no results.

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
| oscillator_first | zebrel_dco, zebrel_outbuf, 200 fF tree, zebrel_divider at N = 12, zebrel_retime and the loads of clk_fb and clk_half | fine 0 and 63 at coarse 0, 8, 16 to 56 and 63, at least 2.5 ns to settle and 3 cycles each | band ends |
| oscillator_second | same | fine 0 and 63 at the two bands either side of the band nearest 600 MHz, then fine 0, 8 to 56 and 63 in that band, 3 cycles each, and every fine code within 4 of the code for 600 MHz, 12 cycles each | band ends near 600 MHz, fine sweep, tree delay |
| clocks | zebrel_outbuf driven at 600 MHz with 250 ps edges, 200 fF tree, zebrel_divider, zebrel_retime; zebrel_schmitt | N from 9 to 15, 2 N + 3 cycles each (3 N + 2 for the first); a 50 MHz reference with 3 ns edges through 50 ohm | divider phases and delay, receiver delay |
| detector_first | two zebrel_mux as in zebrel_core, zebrel_detector | a and b with 100 ps edges and 20 fF of wire, at every second point of the grid (0, 5 to 20 ps and every 24 ps out to 672 ps, both signs) | coarse sweep, output settling and line clearing times |
| detector_grid | same | the grid points inside the bracket of each step | each step within one grid interval |
| detector_halves | same | the middle refining point of each bracket | |
| detector_rest | same | the refining points still inside each bracket | arbiter and TDC thresholds |

The first detector run holds the inputs and leaves the TDC line a fixed time for the corner. The
later runs take the settling and clearing times that it measured, with 15% and 150 ps of margin.
Each side runs from its widest delay in to zero. The refining points split a bracket into five
parts for the arbiter, six for the first count and three for the others.

Every output of the detector drives a logic input and 5 fF of wire. In the oscillator runs the
channel's a mux and the kit's clkbuf_16 that roots the logic clock tree (with 20 fF of wire and
100 fF behind it) load clk_fb, and a clkbuf_1 with 15 fF loads clk_half, as in the loop deck. The
fit copies those two cells from the kit's netlist into the run folder, because reading the whole
netlist costs about 5 s of CPU a run. In the clocks run clk_fb drives a channel mux, the logic
clock root and 20 fF, and ref_clk drives the channel mux, the clock root and 20 fF.

## Records

| Record | How it is measured |
|---|---|
| `dco_point C F HZ` | falling edges of the ring node at half the supply, each placed by a cubic through four samples, over exactly 12 cycles for the fine codes within 4 of the code for 600 MHz and exactly 3 cycles for the others, from the first falling edge after the point has settled |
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

`make model-cases` gave these figures (schematic, one fit at each corner through bench/local, the
same tables as the model bench runs below). Delays are in ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band nearest 600 MHz, fine code for 600 MHz | 22, 39.09 | 36, 38.73 | 12, 32.14 |
| Fine step in that band, mean over the band | 0.424 MHz | 0.305 MHz | 0.596 MHz |
| Single fine steps near 600 MHz, least and most | 0.385, 0.460 MHz | 0.293, 0.316 MHz | 0.528, 0.665 MHz |
| Tree delay | 244.3 | 291.9 | 204.8 |
| Divider delay, from the falling edge of tree_fb | 266.2 | 338.5 | 208.5 |
| clk_fb high and low DCO cycles, N = 9 to 15 | 4/5, 5/5, 6/5, 6/6, 7/6, 8/6, 9/6 | same | same |
| Receiver delay | 546.4 | 759.2 | 383.2 |
| Mux delay | 133.1 | 170.4 | 108.2 |
| Arbiter switching point | -0.10 | 0.83 | -0.01 |
| First TDC threshold, b late and b early | 56.4, 59.6 | 88.3, 83.7 | 36.5, 35.5 |
| Eighth TDC threshold, b late and b early | 434.4, 437.6 | 570.3, 565.7 | 354.5, 357.5 |
| Outputs valid after the later edge | 1760 | 2370 | 1288 |

bb reads 0 when a leads at every corner. The detector runs place the arbiter within 1 ps, the
first count within a sixth of a grid interval and the others within a third.

## Choices and checks

The band ends are measured at 9 coarse codes and interpolated between them. To check that this is
enough, `make model-fit-check CORNER=tt` measured all 64 codes in one run (build/model-fit/check-tt),
with the oscillator deck as it was before it carried the divider. That check has not been repeated
since. The sparse codes interpolated every band end within 0.18 of the local coarse step, and the
worst error sat at coarse 10, where the 5-code step pattern of the ring peaks. The bands within two
codes of the band nearest 600 MHz are measured directly. A fit repeats its decks exactly, so two
fits at one corner print the same figures.

The oscillator runs (oscillator.spice, with feedback.spice filled in) carry the divider at N = 12,
the retime and the loop deck's loads of clk_fb and clk_half, because in the loop they slow the ring by 100 to 150 ppm through the tree and the
shared supply (see the failure note "DCO points of the model fit miss the divider's load"). The
divider's current repeats every clk_fb cycle and moves single ring periods by up to 500 ppm, so a
single fine code is measured over one whole clk_fb cycle, 12 ring cycles (see "Short oscillator
windows of the model fit misread the ring with the divider running"). At tt the fit's codes 38,
39 and 40 of band 22 read within 3 ppm of the same codes held 60 cycles after 5 ns in the same
deck (the sign-off run's cells, schematic). The other points take 3 cycles, which read within
about 200 ppm. With tables fitted this way from the sign-off run's header and cells, the model's
step response read 4.9, 10.0 and 9.8% against that run's transistor step data at tt, ss and ff.
The divider and retime make each oscillator run about twice as dear per nanosecond.

The receiver with its 50 MHz reference, the b mux, the detector and their loads are not in the
oscillator runs. In a 60-cycle hold at tt the receiver, the b mux and the ref_clk loads slowed the
ring by another 18 to 30 ppm, and the detector and its output loads with them by 47 to 68 ppm in
all, for 40% and 76% more CPU time. The reference of that run runs free of clk_fb, so the TDC
fires at every phase and far more than near lock, and the detector's share there is not the loop's.

The detector runs start each comparison as soon as the outputs have settled and the TDC line has
cleared, with the margins above, instead of every 20 ns as in the loop. The fit fails if any output
changes after an input has fallen, or if the last tap of the TDC line sits above a tenth of the
supply just before the next comparison (see "Detector comparisons of the model fit closer than the
TDC line clears").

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

The oscillator runs dominate the fit. With the divider in them they cost about twice as much per
simulated nanosecond, and the single fine codes need 12 cycles each. Two fits at tt with the
sign-off run's header and cells (schematic), outside the sign-off command and with the machine at
a load near 4 of 8 cores, took the CPU times below (seconds).

| Fit | oscillator_first | oscillator_second | detector runs | clocks | fit_cpu_s |
|---|---|---|---|---|---|
| without the divider, 17 single codes of 2 cycles | 57 | 73 | 108 | 57 | 285.6 |
| with the divider, 9 single codes of 12 cycles | 134 | 199 | 106 | 45 | 478.7 |

One run of `bench/local CORNER bench/model/run` at each corner, with the fit as it is now, took
the CPU times below (seconds), at a similar load. bench/local writes a header that calls the kit's
`.lib`, which adds about 12 s to every ngspice run. Its ss and ff headers also keep the nominal
resistor and capacitor corners, while the sign-off command's take the high and low ones, so its
tables at ss and ff differ slightly from the sign-off command's.

| Corner | fit_cpu_s | mesh2_cpu_s | mesh2 a start | bench_cpu_s |
|---|---|---|---|---|
| tt | 495.8 | 141.6 | 0.283 | 638.1 |
| ss | 410.2 | 142.8 | 0.286 | 553.6 |
| ff | 664.7 | 147.0 | 0.294 | 813.0 |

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
of tests/cases/model/). The mesh2 times in the table above were taken while other runs shared the
machine, and move with what else runs.
