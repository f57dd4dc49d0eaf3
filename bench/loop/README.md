# Loop bench

bench/loop/run closes the loop of zebrel_core with its 200 fF tree at one corner and one N
(`--divide`, 12 by default). The logic runs in d_cosim with the presets as its warm-start reset
values, and the detector outputs and clocks carry the logic's loads (loads.spice). The reference
enters through 50 ohm with 3 ns edges. Each supply pin, vdd and vdd_dco, comes from its own source
through its own 1 ohm and 1 nH.

The logic's clock charge is drawn from vdd by kit flip-flops behind each clock tree root, as many
as the synthesised logic holds on each clock and edge. `make logic-flops` synthesises the logic and
writes the counts into logic_flops.spice with bench/loop/count_flops. On each edge half of the flops
hold their data and half toggle through an inverter, so an edge draws within a few percent of the
same charge in every reference cycle.
The bench first fits
the model tables around N x 50 MHz (bench/model/fit), then takes register 11 from the model's cold
start and the integrator fraction of the worst limit cycle from the model's sweep at N.

## Runs

A whole loop on transistors takes about an hour of CPU a corner, so the bench uses the
specification's two-run method. Both runs go at once.

| Run | Blocks | Start | Length |
|---|---|---|---|
| step | transistors, DCO units that hold one level merged and checked | the fit's codes, 300 +- 50 ps off lock | about 0.96 us |
| settle | stand-ins for the oscillator, output buffer, divider and retime (standin.spice), receiver, muxes and detector on transistors | lock point at the sweep's worst fraction, 20 +- 15 ps off lock | 1.9 us, window from 0.4 us |

The settling run's reference is offset to the stand-in oscillator's frequency over N, so the loop
holds that fraction. Each run pauses near 104 ns and moves the reference so that det_b leads det_a
by the start error. A run fails if the logic acted on the reference before the move.

The settling test of zebrel-measure judges the window (pairs within 100 ps, quarter means within 20
ps, drift within 25 ps, clk_fb intervals within 500 ps of a period). Each comparison of the window,
read as the logic reads it, must give the tables' count within the count margin, and their bb beyond
the bb margin of the switching point. Both margins come from the fit's own comparisons.

## Figures

| Figure | Meaning |
|---|---|
| locked | step run entered lock (last 10 of 40 pairs within 100 ps) with the right counts of its first 10 comparisons and sign of its first correction, and settling run locked with no window miss (lock_typical, lock_corners) |
| static_phase_error_ps, limit_cycle_pp_ps | mean a - b and peak-to-peak time-interval error of clk_out, settling window (static_phase_error, limit_cycle_jitter) |
| ref_spur_dbc | the worse of the step run's last 0.4 us and the settling window (ref_spur) |
| model_error_pct | relative RMS difference of the model over the step run's first 40 pairs, from the first that a correction reaches (model_agreement) |

| supply_pins, logic_flops_clk_fb, logic_flops_ref_clk | the pins that the run feeds apart (2, vdd and vdd_dco), and the flops whose clock charge it draws from vdd, also printed as a `supply:` line |
| step_vdd_pp_mv, step_vdd_dco_pp_mv | peak-to-peak ripple of each pin over the last 0.4 us of the step run (settle_ for the settling run) |

The runs print their own figures as step_ and settle_, the fit and model as fit_, sweep_ and
warm_register_11, and every run its CPU.

## Commands

| Command | What it runs |
|---|---|
| `signoff sim signoff/zebrel.toml loop --corner tt` | the bench as the sign-off command runs it |
| `make loop LOOP_CORNER=ss LOOP_DIVIDE=13` | the bench at any corner and N, into build/loop/ss-n13 |
| `make lock-plot` | doc/plots/lock_transient.png from the step run |
| `make loop-fine-step` | `bench/loop/study fine-step`, the settling run at a 30 ps step beside 8 ps with reltol 1e-3 |
| `make logic-flops` | the flop counts of the synthesised logic into logic_flops.spice |
| `make loop-corners` | `bench/loop/study whole`, 3.5 us on transistors from 300 ps off lock at tt, ss and ff (N = 12) and tt (N = 9, 15), into doc/loop_whole_runs.md (`loop-whole-ss-n12` for one) |
