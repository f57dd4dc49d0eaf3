# Loop bench

The bench closes the loop of one node at one corner and one N (9 to 15, 12 unless `--divide` says
otherwise). zebrel_core drives the 200 fF local tree, the logic runs through d_cosim, verilated from
rtl/ with a warm start from preset codes, and the detector outputs, clk_fb, clk_half and ref_clk
carry the logic's loads (loads.spice). The reference enters through 50 ohm with 3 ns edges and the
supply through 1 ohm and 1 nH (loop.spice).

The bench first fits the model tables at its corner around N x 50 MHz (bench/model/fit), since
benches share no results. The presets are the fit's band and fine code for N x 50 MHz, and register
11 is the word that the node's own cold start measures at the corner and N (`zebrel-model
calibrate`).

## Runs

The whole closed loop on transistors takes about an hour of CPU a corner, so the bench follows the
specification's two-run method. Both runs go at once, one core each.

| Run | Blocks | Start | Length | Gives |
|---|---|---|---|---|
| step | every block on transistors; the DCO units that hold one enable level through the run are merged by stage and level, and the run checks that they did | fit's presets, 300 ps off lock | 41 cycles after the usual first counted comparison, about 0.96 us | start error, 40-pair trajectory, lock entry, detector count and bb of the first 10 counted comparisons, sign of the first correction, spur of the last 0.4 us, model agreement |
| settle | stand-ins for the oscillator, output buffer, divider and retime (standin.spice), fitted at the corner; receiver, muxes, detector and decap on transistors | the loop's lock point at the worst integrator fraction of the model's sweep at N, 20 ps off lock | 1.9 us, window the last 1.5 us | lock judgement, static phase error, spur, limit cycle, count and bb of every comparison in the window |

### Placing the reference

Each run starts the reference 10 ns in, stops just after the reference's fifth fall (near 104 ns),
reads the last clk_fb period and the delay from the reference source to det_b, and moves the
reference so that det_b comes the start error ahead of the next clk_fb edge. The reference is low
at the stop and stays low until its new first edge, so one of its cycles is longer and nothing
else changes. The logic counts its first comparison near 117 ns, after the stop. The step run
checks that its first counted comparison reads the placed reference. The settling run checks that
its fine code stays within one code below and two above the preset integer code through the run:
near lock Kp e moves it by half a code at most, while a comparison with the reference nanoseconds
off would saturate the detector and move it by 2.6 codes or more.

### Settling run at its lock point

The settling run locks at the integrator fraction where the model's sweep at N reads its worst
limit cycle. Its preset fine code is the fit's code for N x 50 MHz rounded down, plus that
fraction, and the reference is offset by the stand-in oscillator's frequency at that code over N
(a few tens of kHz), so the loop holds exactly that code. The offset moves the static error with
the fraction, so the bench prints the sweep's worst mean error at N beside it.

The stand-in oscillator is linear in the enabled units around the presets, with its fine step from
the two `dco_point` records of the preset band on either side and its coarse step from the
measured bands below and above. It reads the enables against the nominal supply, so it has no
supply sensitivity. The output buffer's delay is `tree_delay_s`, the retime's `divider_delay_s`
from the falling tree edge, and the divider's high phase `divider_phase` at N. The ring node and
the divider output pass between stand-ins as digital nodes. The tree switches in 2 ps, because the
divider and retime read it through input bridges, which see an edge only at a time point of the
solver. clk_fb and clk_half leave through kit buffers of about the cells' output strength
(sky130_fd_sc_hd__buf_4 and buf_1), so the muxes and the logic loads see real edges from a real
source impedance.

### Detector checks

The step run reads its first 10 counted comparisons as the logic does, bb and t0 to t7 at the next
falling edge of clk_fb, against t_b - t_a at the mux inputs (clk_fb and ref_clk), where the model
tables give the thresholds. A count must be the one that the `tdc_threshold_s` records give, or
either count of a threshold within half the mean LSB, because the mux delays in the loop differ
from the fit's by 5 to 10 ps there.

The settling run reads every comparison of its window against t_b - t_a at the detector inputs,
which removes that difference. Its margins come from the fit's own comparisons (detector.csv of
the fit). A step of the tables lies between the last reading of the fit on one side and the first
on the other, so a loop comparison nearer a step than those may read either way. Each margin is the
farthest such reading from its step, plus the fit's mux mismatch (the tables refer to the mux
inputs) and 1 ps for reading an edge in each run. The bb margin uses the arbiter's switching
point, the count margin the widest placement of the 16 thresholds. Every comparison farther from a
step than its margin must agree with the tables: `window_bb_misses` and `window_count_misses` must
be 0.

## Figures

Run figures carry the run's name as a prefix, and the row figures are printed last.

| Figure | Run | Meaning |
|---|---|---|
| fit_coarse, fit_fine, fit_fine_step_mhz | fit | band and fine code for N x 50 MHz, mean fine step |
| warm_register_11 | model | register 11 of the warm start, from the model's cold start |
| sweep_fraction, sweep_pp_ps, sweep_mean_ps | model | worst fraction of the sweep at N, its limit cycle, and the worst mean error over the fractions |
| settle_fraction, settle_fine, settle_reference_offset_khz | settle | the fraction, preset fine code and reference offset of the settling run |
| settle_bb_margin_ps, settle_count_margin_ps | fit | margins of the window check, with their parts (`settle_arbiter_placement_ps`, `settle_threshold_placement_ps`, `settle_mux_mismatch_ps`) |
| RUN_reference_delay_ns | step, settle | the reference delay that the placement chose |
| step_start_error_ps | step | a - b of the first counted pair, within 300 +- 50 ps |
| step_entered, step_entry_worst_ps | step | each of the last 10 of the 40 pairs within 100 ps |
| step_count_ok, step_bb_misses, step_sign_ok | step | count and bb of the first 10 counted comparisons, and the sign of the first correction |
| step_spur_dbc | step | reference spur of clk_out over the last 0.4 us |
| settle_start_error_ps | settle | a - b of the first comparison after the placement, within 20 +- 15 ps |
| settle_locked, settle_settled, settle_settling_spread_ps, settle_settling_drift_ps | settle | lock judgement and settling test over the window |
| settle_window_count_misses, settle_window_bb_misses, settle_window_bb_judged | settle | detector check over the window |
| locked | both | step_entered, step_count_ok, step_sign_ok, settle_locked and no miss of the window check |
| static_phase_error_ps, limit_cycle_pp_ps | settle | mean a - b over the window, peak-to-peak time-interval error of clk_out |
| ref_spur_dbc | both | the worse of step_spur_dbc and settle_ref_spur_dbc; ref_spur_run_step is 1 when the step run set it |
| model_error_pct | step | model against the step run's trajectory |
| RUN_cpu_s, fit_cpu_s, runs_cpu_s, bench_cpu_s | | CPU of each run, the fit, both runs, and the bench with everything it ran |

The lock judgement (zebrel-measure) needs every pair of the window within 100 ps, the expected pair
count, and a settled window: the means of its four quarters agree within 20 ps, its fitted drift
stays within 25 ps, and every clk_fb interval lies within 500 ps of a reference period.

## Commands

| Command | What it runs |
|---|---|
| `signoff sim signoff/zebrel.toml loop --corner tt` | the bench through the sign-off command |
| `make loop LOOP_CORNER=ss LOOP_DIVIDE=13` | the bench at any corner and N, in build/loop/ss-n13 |
| `make loop-tt` | the bench at tt and N = 12 |
| `make loop-fine-step LOOP_CORNER=tt` | the settling run at an 8 ps step and the default reltol beside the usual one (`bench/loop/study fine-step`) |
| `make loop-corners` | the whole 3.5 us loop on transistors at tt, ss and ff at N = 12 and at tt at N = 9 and 15 (`bench/loop/study whole`), recorded in doc/loop_whole_runs.md; `make loop-whole-ss-n12` runs one |
| `make lock-plot` | doc/plots/lock_transient.png from the step run |
