# Loop bench

The bench closes the loop of one node at one corner. zebrel_core (receiver, DCO, output buffer,
divider, retime, channel N muxes, detector and decap) drives the 200 fF local tree, and the logic
runs through d_cosim, verilated from rtl/ with WARM_START = 1 and the fitted presets as its reset
values. The reference enters through 50 ohm with 3 ns edges, the supply through 1 ohm and 1 nH, and
the detector outputs and logic clocks carry the loads of the logic (see bench/loop/loop.spice).
Every run starts from reset with the same presets, N = 12 (600 MHz) unless `--divide` says
otherwise, and a start error of 300 ps at the detector (reference leads).

The presets come from the model tables that bench/model/fit writes at the same corner: the band
nearest 600 MHz and the fine code with its fraction that gives 600 MHz there. The loop bench runs
that fit itself, as the model bench does, because benches share no results. Register 11 is reset
to the word that the node's cold start would measure at the corner: FINE_PER_COARSE = 252 x coarse
step / fine span and the gain scale FINE_SPAN_NOMINAL x 600 MHz / fine span, rounded and clamped as
the sequencer does them, from the `dco_point` records of the preset band (fine 0 and 63) and the
band above (fine 0). The model's step run gets the same word through `--fine-per-coarse`, and the
bench prints it as warm_register_11, warm_gain_scale and warm_fine_per_coarse.

## Runs

The specification asks for the closed loop on transistors at every corner until the start error
has settled. That run takes over 30 minutes a corner, so two runs serve in its place, as the
specification allows: a short run with every block on transistors, which shows the right detector
count and a correction of the right sign, and a settling run with behavioural blocks fitted at the
corner. This is the bench's default mode, which the sign-off command runs.

The step run is the run on transistors alone. In the settling run every analog block except the
decap is a behavioural stand-in fitted at the corner from the model tables: the oscillator, output
buffer, divider and retime, and also the receiver, the channel N muxes and the detector. The
detector is behavioural there because the settling run with the transistor detector took 1192 s of
CPU at tt (build/loop-default/tt-2), and the detector accounted for about three quarters of it.

| Run | Blocks | Length | Gives |
|---|---|---|---|
| start | every block on transistors but the detector, which is the settling run's stand-in, and the DCO with its units merged (see below) | until the filter first acts, about 170 ns | the time of the first counted comparison and its error, from which the step run's reference delay is set |
| step | every block on transistors, the DCO with the units that hold one level merged (see below) | to 41 cycles after the first counted comparison, about 0.94 us | start error, 40-pair trajectory, lock entry, detector count, correction sign, model agreement |
| settle_start | as settle | about 170 ns | the reference delay of the settling run |
| settle | every analog block a fitted stand-in, the decap on transistors, no logic loads | 3.5 us, window the last 1.5 us | the lock judgement and the loop figures |

The two branches run at the same time, one core each: the start run and then the step run, and the
settle_start run, the settling run and its measurement. The settling branch ends long before the
step run, so the bench's wall time after the model fit is that of the logic build, the start run,
the step run and the step run's measurement.

### Start run

The start run only places the reference, and the step run checks the start error that results on
transistors alone. The start run therefore keeps on transistors the blocks that set the edges at
the detector inputs (receiver, DCO, output buffer, divider, retime and muxes, with the decap and the
logic loads), and takes the settling run's fitted stand-in for the detector, whose 353 devices
were nearly a third of the core. The muxes stay on transistors because a stand-in mux sees the
transistor clk_fb only at the solver's next time point. With stand-in muxes and receiver, det_a
came 2 to 15 ps late in the start run at ff (build/loop-cpu/ff), and the start error differed from
the transistor start run's by 8.5 ps.

Its DCO is the transistor DCO with merged units. Until the filter acts, the coarse code stays at its
preset and the sigma-delta toggles only the fine unit of the preset's integer code, so the units of
one stage, one kind (coarse or fine) and one enable level lie in parallel. The bench writes the DCO
again with one unit of multiplier m for each such group (23 units for the 126 at tt) and ties the
group's enables together, which also puts their 1 kohm drivers in parallel. The dithered unit and
the fine units on either side stay apart, because the filter moves them first and the run stops on
them. The bench checks in every start run that the logic drove all enables of each group alike up
to the first counted comparison, and fails otherwise.

The step run merges the DCO's units in the same way, except that the fine units within 12 codes of
the preset stay apart, because the 300 ps step moves the fine code by 3 to 6 codes. The coarse code
does not change in the 40 pairs. The bench checks that the enables of every merged group kept one
level to the end of the step run, and fails otherwise. From the same presets and reference delay
(schematic), the step run with merged units (build/loop-final2) against the one without
(build/loop-check) took 660 s against 985 s of CPU at tt and 724 s against 1286 s at ff, on a
machine with about eight runs at once:

| Corner | First pair, merged against whole (ps) | Largest difference over 40 pairs (ps) | RMS difference (ps) | model_error_pct, merged and whole |
|---|---|---|---|---|
| tt | 297.70 against 297.60 | 0.33 | 0.14 | 9.50 and 9.53 |
| ff | 295.97 against 295.13 | 16.6 (pair 13) | 8.4 | 4.94 and 9.41 |

At ff the merged ring reached the first counted pair 0.85 ps later, about 7 ppm over 117 ns, which
is the size of the change that a different time step gives. From pair 7 on, where the error falls
through the first TDC thresholds, the two loops read different counts and part by up to 17 ps, as
any two loops do whose start differs by a ps. ss was not compared.

The table compares the start runs from the same presets and logic (schematic, reference delay
10 ns). Every run found the same first counted comparison as the start run on transistors. The step
run's start error moves by the difference in the last column, which stays within 3 ps for the
start run that the bench uses.

| Corner | Start run | Run | CPU (s) | First counted comparison (ns) | Error (ps) | Against transistors (ps) |
|---|---|---|---|---|---|---|
| tt | every block on transistors | build/loop-cpu/tt-transistor-start | 245.7 | 117.4319 | 5249.5 | |
| tt | detector stand-in, merged DCO | build/loop-cpu/start-detector/tt | 71.7 | 117.4280 | 5246.7 | -2.9 |
| tt | receiver, muxes and detector stand-ins, merged DCO | build/loop-cpu/tt | 63.3 | 117.4285 | 5248.9 | -0.6 |
| ff | every block on transistors | build/loop-cpu/ff-transistor-start | 235.5 | 117.2184 | 5223.7 | |
| ff | detector stand-in, merged DCO | build/loop-cpu/start-detector/ff | 83.8 | 117.2135 | 5223.3 | -0.3 |
| ff | receiver, muxes and detector stand-ins, merged DCO | build/loop-cpu/ff | 82.2 | 117.2226 | 5232.2 | 8.5 |

The bench's start run is the one with the detector stand-in. The CPU figures come from a machine
shared with other jobs, so they vary with its load.

### Placing the reference

Until the filter acts, clk_fb runs from the presets alone, so the first counted comparison falls
on the same clk_fb edge at any reference delay. The start run finds it: the first fine enable
outside the dither band of the preset changes 2.5 cycles after it, and the run stops there. The
reference is then delayed so that this comparison reads 300 ps. The run cannot stop at the
comparison itself, because nothing that the logic puts out shows which comparison the filter
counts first until its first code appears. In the start runs with every block on transistors the
first counted comparison was the sixth rising edge of clk_fb at tt, ss and ff. The stand-in
oscillator starts up otherwise, so the settling run places its reference from its own start run.

The start run could not be replaced by a prediction from the model. The model's step scenario
starts from a bus-written warm restart after 64 held cycles, so its pairs lie on another time base
(its first counted pair at 1600.10 ns at tt, 1571.83 ns at ss and 1582.54 ns at ff, against
117.434 ns, 117.608 ns and 117.257 ns in the start runs of the transistor loop). The first clk_fb
edge of the transistor loop (17.380 ns, 17.584 ns and 17.204 ns) is set by the start-up of the ring
and the power-up state of the divider, which no record of the tables holds. Even counted from that
edge, five clk_fb periods at the tables' preset frequency (100.000 ns) fall 53.6 ps, 23.8 ps and
52.3 ps short of the start runs at tt, ss and ff, because the first cycles after power-up run slow.
A prediction would need to land within 25 ps at every corner to keep the start error within its
tolerance.

## Figures

Figures of the step and settling runs carry the run's name as a prefix. The row figures are
printed last.

| Figure | Run | Source | Meaning |
|---|---|---|---|
| step_start_error_ps | step | schematic | a - b of the first counted pair, which must lie within 300 +- 50 ps |
| step_entered | step | schematic | 1 when each of the last 10 of the 40 pairs lies within 100 ps |
| step_count_ok | step | schematic | 1 when the detector count of each of the first 10 counted comparisons is one that the tables allow (see below) |
| step_sign_ok | step | schematic | 1 when the first correction moves the fine code the way that reduces the error |
| step_bb_misses | step | schematic | comparisons among those 10 whose bb disagrees with the arbiter records (printed, not judged) |
| settle_locked | settle | fitted stand-ins | the lock judgement over the window |
| settle_start_error_ps | settle | fitted stand-ins | as for the step run, within 300 +- 50 ps |
| locked | step and settle | | step_entered, step_count_ok, step_sign_ok and settle_locked together |
| static_phase_error_ps, ref_spur_dbc, limit_cycle_pp_ps | settle | fitted stand-ins | mean a - b over the window, reference spur of clk_out, peak-to-peak limit cycle |
| model_error_pct | step | schematic against the model | 100 x RMS(model - transistor) / RMS(transistor) over the 40 pairs |
| RUN_cpu_s, runs_cpu_s, bench_cpu_s | | | CPU of each run, of all loop runs, and of the bench with its fit |

The lock judgement (zebrel-measure) needs every pair of the window within 100 ps, the expected pair
count, and a settled window: the window's blocks agree in mean, and neither the slope nor the drift
of the phase error over the window is larger than its bounds.

### Count and sign

The count check reads the detector as the logic does. For each of the first 10 counted comparisons,
bb and t0 to t7 are taken at the next falling edge of clk_fb, and the edge difference t_b - t_a is
taken at the mux inputs (clk_fb and ref_clk), where the tables give the thresholds. The number of
ones must equal the count that the `tdc_threshold_s` records give for that difference on its side.
When the difference lies within half an LSB of a threshold, either count on each side of that
threshold is right. The LSB is the mean step of the tables at the corner, from the first to the
eighth threshold over both sides (54.0 ps at tt, so the margin is 27.0 ps). The margin is this
wide because the fit places the thresholds on a sweep grid of 5 ps (first threshold) and 10 ps
(higher ones), and the mux delay in the loop differs from the fit by 5 to 10 ps, while a right count
only has to hold within the TDC's own quantisation. Twice or half a count of 4 or more, and the
count of the other side where the two sides' thresholds part by more than the margin, still fail.
An output that is not within a tenth of the supply of a rail fails its comparison.

The sign check takes the first change of the fine code out of the dither band of the preset after
the first counted comparison, within 4 reference periods. A late a (a - b above zero) needs a higher
DCO frequency, and the `dco_point` records of the preset band give the sign of the fine step.

### Stand-ins

bench/loop/standin.spice holds a behavioural model of every block. The settling run uses all of
them except the decap, and the bench sets their parameters from the model tables of the corner:

| Parameter | From |
|---|---|
| frequency at the presets, fine step | the two `dco_point` records of the preset band either side of the preset fine code, interpolated |
| coarse step | the nearest bands below and above measured at fine 0 and 63, averaged over both |
| DCO node to tree | `tree_delay_s`, less the 3 ps of the bridges |
| tree falling edge to clk_fb | `divider_delay_s`, less the 23 ps of the bridges and the clock inverter |
| high phase of clk_fb | `divider_phase` for N |
| ref_in mid-swing to ref_clk | `receiver_delay_s`, less the 2 ps of the bridges and the 0.5 ps of the time point that reads the reference |
| mux input to detector input, both muxes | `mux_delay_s`, less the 3 ps of the bridges |
| count thresholds, b later and b earlier | the eight `tdc_threshold_s` records of each side |
| arbiter | `arbiter_switch_s`, with bb low when a leads (`arbiter_bb_when_a_leads` must be 0) |
| bb, t0 to t7 and toggle after the edge that sets them | `detector_valid_s` |

The stand-in oscillator is linear in the number of enabled units, reads the enables against the
nominal supply, and has no supply sensitivity. The ring node, the tree, clk_fb, ref_clk and the
detector inputs switch in 2 ps, because an input bridge sees an edge only at a time point of the
solver and would otherwise place it anywhere on a longer ramp. For the same reason the deck adds a
source whose corners fall 0.5 ps after each mid-swing crossing of the 3 ns reference edge, so that
the receiver stand-in reads it there and not up to a whole time step later.

The stand-in detector delays a by each threshold of the side where b is later and samples it at
b's rising edge, does the same with b and the thresholds of the other side, and sets t0 to t7 from
the samples of both sides. Its arbiter compares a and b after delays that differ by the switching
point, and its toggle flips at every rising edge of b. Both muxes take the one delay, so t_b - t_a
at the detector equals t_b - t_a at the mux inputs, where the tables give the thresholds. The
stand-ins carry the gate loads of their cells. The count and sign checks read the step run only,
since only there is the detector on transistors.

The settling runs leave out the logic loads (bench/loop/loads.spice: the kit gates and wires on bb,
t0 to t7, toggle, clk_half, clk_fb and ref_clk). Every net that they load is driven there by the
output bridge of a stand-in, which is an ideal source, so they change no waveform, but their kit
transistors took nearly two thirds of the settling run's CPU. They still move the solver's time
points, and with them the edges that the stand-ins read, so the figures of the settling run shift
when they are left out, by as much as a reference 0.1 ps later shifts them (see Scatter of the
settling figures). The start and step runs keep them.

## Running it

| Command | What it runs |
|---|---|
| `signoff sim signoff/zebrel.toml loop --corner tt` | the default mode through the sign-off command |
| `make loop-tt` | the default mode at tt in build/loop/tt-n12 |
| `make loop LOOP_CORNER=ss LOOP_DIVIDE=13` | the default mode at any corner and N |
| `make loop-hold LOOP_CORNER=tt` | `--hold`: the step run and a transistor hold run, in build/loop/tt-n12-hold |
| `make loop LOOP_OPTIONS=--whole` | `--whole`: one 3.5 us run with every block on transistors, the last 1.5 us measured |
| `make loop-corners` | `--whole` at tt, ss and ff, and the corner table below |
| `make loop-standin`, `make loop-swaps` | every block as a stand-in, and the series that swaps them for transistors one at a time (doc/loop_swaps.md) |
| `make lock-plot` | doc/plots/lock_transient.png from the step run |

`--hold` replaces the settling run by a 0.8 us transistor run started in lock (start error within
10 ps of zero), measured from 0.2 us, and takes the row figures from it. `--whole` takes every row
figure from the one run, and prints the count and sign of its first comparisons without judging
them. `--standin CELLS` (with `--whole` or `--hold`) runs the chosen cells as the stand-ins as
written, without fitting, and then the loop fits its own DCO band.

## CPU time

CPU seconds of each run, one thread each, on a machine shared with other jobs, so the figures vary
with the load. bench_cpu_s counts the bench's own model fit with the loop runs. Since the fit's
runs go through the run cache (see bench/model/README.md), fit_cpu_s and bench_cpu_s count only the
runs that this bench simulated itself, and in a sign-off run the model bench simulates the others.
The table below was made before the cache. The CI run made
before the start run and the settling runs were reduced ran tt, ss and ff at once
(build/signoff/zebrel/spec/loop). The run build/loop-cpu/tt-final is the bench as it stands, from
the same commit and model fit as that CI run, so from the same presets. The runs build/loop-cpu/tt
and build/loop-cpu/ff had the start run with the stand-in receiver and muxes too (see Start run),
and a faster model fit that gave slightly other presets (fine code 38.934 against 38.735 at tt,
32.058 against 32.101 at ff). Each of these three ran alone.

| Run | tt, CI | tt (build/loop-cpu/tt-final) | tt (build/loop-cpu/tt) | ff, CI | ff (build/loop-cpu/ff) |
|---|---|---|---|---|---|
| model fit | 385 | 385 | 310 | 399 | 347 |
| start | 209 | 64 | 63 | 289 | 82 |
| step | 1062 | 1141 | 1182 | 1229 | 1210 |
| settle_start | 15 | 11 | 12 | 16 | 14 |
| settle | 355 | 128 | 128 | 326 | 123 |
| bench with its fit | 2061 | 1765 | 1734 | 2292 | 1818 |
| bench wall time | 2069 | 1463 | 1461 | 2328 | 1523 |
| bench wall time less the fit's | 1557 | 1250 | 1287 | 1783 | 1334 |

The step run sets the bench's wall time. After the fit, the transistor branch takes the logic build
(35 to 38 s at tt), the start run and the step run, and the settling branch ends about 18 minutes
before it. The logic build cannot overlap the fit, because it compiles the fit's presets into the logic.
From the same presets, the settling run with the logic loads took 348 s at tt
(build/loop-cpu/tt-settle-loads/settle) against 128 s without them.

Earlier figures, from the bench with the start run on transistors and the settling run with the
logic loads: the runs with the calibrated register 11 (build/loop-gain/C) took 2210, 2161 and
2637 s with their fits at tt, ss and ff, all three at once, and the runs build/loop-final/tt, ss
and ff took 1738, 1972 and 2408 s (start 126 to 302 s, step 1050 to 1428 s, settling 265 to 317 s).
With the transistor detector in the settling run (build/loop-default/tt-2) that run alone took
1192 s at tt. The `--hold` runs, made before the count and sign checks existed, took 3320 s at tt
and 2342 s at ss in their loop runs.

## Results

Default mode (`bench/local CORNER bench/loop/run` with RUN_DIR=build/loop-gain/CORNER), with
register 11 at the word of the corner's cold start. The step figures come from the schematic, the
settling figures from the fitted stand-ins, and model_error_pct from the model against the
schematic.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| warm_register_11 (gain scale, FINE_PER_COARSE) | 4217 (1.0, 30.25) | 5756 (1.375, 31.0) | 2932 (0.6875, 29.0) | fit |
| step_start_error_ps | 298.2 | 302.2 | 307.8 | step |
| step_entered (worst of the last 10 pairs) | 1 (-49.2 ps) | 1 (-52.2 ps) | 1 (-18.5 ps) | step |
| step_count_ok (margin, half the mean LSB) | 1 (27.0 ps) | 1 (34.4 ps) | 1 (22.7 ps) | step |
| step_sign_ok | 1 | 1 | 1 | step |
| settle_locked (block spread, drift) | 1 (2.5, -1.3 ps) | 1 (4.2, -2.1 ps) | 1 (1.9, -1.7 ps) | settle |
| locked | 1 | 1 | 1 | step and settle |
| static_phase_error_ps | -0.32 | 0.02 | 0.75 | settle |
| ref_spur_dbc | -55.7 | -65.4 | -63.3 | settle |
| limit_cycle_pp_ps | 35.9 | 27.4 | 27.5 | settle |
| model_error_pct | 13.2 | 11.1 | 14.2 | step against the model |

An earlier set of runs (build/loop-final/C) left register 11 at its reset value, a gain scale of
1.0 at every corner. At ss the loop then ran at about 0.7 of the gain that the node gives itself,
and the settling run did not settle in its window (block spread 28.6 ps, drift 32.0 ps, limit
cycle 53.5 ps). At ff model_error_pct read 24.4% (note "Loop bench warm start at a gain scale of
1.0"). At tt model_error_pct moved between 7.5% and 13.2% with FINE_PER_COARSE 30.0 or 30.25 in
the model's warm start, while the transistor trajectory did not change. The cause was the model's
step scenario, which reloaded the codes three to five cycles after the filter had started (failure
note "Model step response reloaded its codes after the filter had started"). With that fixed, the
same data read 22.43% and 22.40% with the old tables, and the tables measured with the divider's
load then brought the figure under 10% (failure note "DCO points of the model fit miss the
divider's load").

### Reduced start and settling runs

The runs below were made after the start run and the settling runs were reduced. build/loop-cpu/tt-final
is the bench as it stands, with the presets of the CI run before the change, whose figures are
given beside it. build/loop-cpu/ff had the start run with the stand-in receiver and muxes, which
placed the reference 8.5 ps late against a start run on transistors (see Start run), and a model
fit that gave slightly other presets. ss was not run.

| Figure | tt, CI | tt (build/loop-cpu/tt-final) | ff, CI | ff (build/loop-cpu/ff) | Run |
|---|---|---|---|---|---|
| step_start_error_ps | 298.2 | 300.9 | 293.1 | 289.0 | step |
| step_entered (worst of the last 10 pairs) | 1 (-49.2 ps) | 1 (-31.4 ps) | 1 (-44.0 ps) | 1 (-28.1 ps) | step |
| step_count_ok, step_sign_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 | step |
| settle_locked | 1 | 1 | 1 | 1 | settle |
| locked | 1 | 1 | 1 | 1 | step and settle |
| static_phase_error_ps | -0.32 | -0.22 | 0.68 | -0.22 | settle |
| ref_spur_dbc | -55.7 | -56.0 | -59.2 | -58.6 | settle |
| limit_cycle_pp_ps | 35.9 | 37.0 | 32.2 | 34.2 | settle |
| model_error_pct | 13.2 | 11.5 | 24.0 | 17.3 | step against the model |

At tt the start run placed the reference 2.9 ps earlier than the transistor start run of the CI
run, so the step run started 2.7 ps later in error, and its trajectory, lock entry and model
agreement moved with it. The settling figures moved by 0.1 ps, 0.2 dB and 1.1 ps.

### Scatter of the settling figures

The settling run's figures depend on the solver's time points, because every stand-in reads an
edge at a time point. A reference 0.1 ps later or a largest step of 29 ps instead of 30 ps moves
them by as much as leaving out the logic loads does. Every run below is the settling run at tt from
the presets of build/loop-cpu/tt (fitted stand-ins, 3.5 us, window the last 1.5 us), measured by
zebrel-measure as the bench does. The runs with the loads are in build/loop-cpu/tt-settle-loads and
the variants in build/loop-cpu/tt-settle-scatter.

| Settling run at tt | static_phase_error_ps | ref_spur_dbc | limit_cycle_pp_ps | start_error_ps | CPU (s) |
|---|---|---|---|---|---|
| with the loads, reference from its own settle_start run | 0.77 | -62.5 | 34.3 | 299.0 | 348 |
| with the loads, reference 0.1 ps later | 0.30 | -63.0 | 32.4 | 299.4 | 357 |
| with the loads, reference 0.2 ps later | -0.82 | -63.0 | 29.5 | 299.4 | 316 |
| with the loads, 29 ps largest step | 0.59 | -61.5 | 31.0 | 301.9 | 290 |
| without the loads, as the bench runs it (build/loop-cpu/tt) | 0.07 | -72.9 | 28.3 | 298.7 | 128 |
| without the loads, reference 0.1 ps later | 0.84 | -68.0 | 34.9 | 297.8 | 126 |
| without the loads, reference 0.2 ps later | 0.47 | -60.4 | 36.5 | 298.7 | 122 |
| without the loads, 29 ps largest step | -0.15 | -62.8 | 36.1 | 299.4 | 118 |

A settling figure is therefore known to about 1 ps of static phase error, a few ps of limit cycle
and several dB of spur, and a change to the settling deck cannot be shown to move them by less.
Without the loads the limit cycle spans 28.3 to 36.5 ps and the spur -72.9 to -60.4 dBc, against
29.5 to 34.3 ps and -63.0 to -61.5 dBc with them, so the spread may be somewhat wider. Every run
meets the specification's limits (50 ps, -33 dBc, 45 ps).

<!-- loop-corners begin: written by bench/loop/record_corners -->

Whole runs (`bench/loop/run --whole`, every block on transistors, schematic) of `make loop-corners`, started from the
work tree before the warm start carried the calibrated register 11, so the logic ran at a gain scale of 1.0 at every
corner (record_corners named the later commit 7bd1a89, on which the runs ended). At ss the loop had not settled in its
window (block spread 32.2 ps, drift 33.8 ps), as the settling run at a gain scale of 1.0 had shown. The limit cycle of
48.4 ps and the model figure of 24.4% at ff were read at that gain too; the whole runs were not repeated with the
calibrated register 11, so these misses are listed and not explained.

| Corner | Run | locked | static_phase_error_ps | ref_spur_dbc | limit_cycle_pp_ps | model_error_pct | whole_start_error_ps | whole_cpu_s | Failure |
|---|---|---|---|---|---|---|---|---|---|
| tt | finished | 1 | 0.675 | -62.662 | 40.303 | 10.603 | 298.222 | 3971.3 |  |
| ss | finished | 0 | -5.879 | -62.728 | 54.644 | 6.173 | 302.154 | 3664.9 |  |
| ff | finished | 1 | -0.952 | -57.013 | 48.384 | 24.382 | 307.833 | 5092.1 |  |

<!-- loop-corners end -->
