# Whole transistor loop runs

The whole run closes the loop of one node with every analog block on transistors (schematic, with
junction areas and estimated wire loads) and the logic in d_cosim, and runs it from a warm start
until the start error has settled. It is the run that the specification's two-run method stands
in for in the sign-off run, because it takes about an hour of CPU a corner. You run it with
`make loop-corners` (tt, ss and ff at N = 12, and tt at N = 9 and 15), or one of them with
`make loop-whole-CORNER-nN`, which call `bench/loop/study whole`.

Each run fits the model tables at its corner and N as the loop bench does, starts from the fit's
band and fine code for N x 50 MHz with register 11 from the model's cold start at that corner and
N, and places the reference 300 ps ahead of clk_fb at the first counted comparison. It lasts 3.5
us and takes the row figures from its last 1.5 us. It also prints the mean error from 0.5 to 1.0
us (whole_tail_static_phase_error_ps), the time at which the logic asserted locked
(whole_logic_lock_us), the count, bb and sign of its first counted comparisons (printed, not
judged) and model_error_pct of its first 40 pairs against the model.

## Results

<!-- loop-corners begin: written by bench/loop/record_corners -->

Whole runs (`bench/loop/study whole`, schematic) of `make loop-corners`:

| Corner | N | Folder | Revision | Run | locked | static_phase_error_ps | ref_spur_dbc | limit_cycle_pp_ps | model_error_pct | whole_start_error_ps | whole_tail_static_phase_error_ps | whole_logic_lock_us | whole_cpu_s | Failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | build/loop-corners/tt-n12 | 3e725fd | finished | 1 | 0.056 | -57.82 | 38.791 | 4.82 | 300.212 | -53.516 | 1.5773 | 2300 |  |
| ss | 12 | build/loop-corners/ss-n12 | 525da59 | finished | 1 | 1.076 | -63.695 | 32.767 | 5.991 | 301.446 | -67.423 | 1.5575 | 2134.3 |  |
| ff | 12 | build/loop-corners/ff-n12 | b82348e | finished | 1 | -2.284 | -56.082 | 28.746 | 8.131 | 284.543 | -39.652 | 1.5571 | 3296.1 |  |
| tt | 9 | build/loop-corners/tt-n9 | b82348e | finished | 1 | 0.219 | -59.94 | 39.885 | 9.07 | 289.338 | -46.967 | 1.5828 | 2235.8 |  |
| tt | 15 | build/loop-corners/tt-n15 | 9178b11 with local changes | finished | 1 | -0.243 | -65.459 | 29.083 | 17.221 | 294.762 | -65.715 | 1.574 | 2155.3 |  |

<!-- loop-corners end -->

Every run locked, met the specification's limits over its window and settled within it, and read
the count, bb and sign of its first counted comparisons right. The runs went beside other whole
runs and benches on a loaded machine, so their CPU (2134 to 3296 s) is above what one takes alone.
The run tt-n15 started with an uncommitted change that renamed figures of the settling run only,
which the whole run does not use.

The whole runs sit at the integrator fraction that their own presets give, while the sign-off
run's settling run sits at the worst fraction of the model's sweep. At tt the whole run read a
larger limit cycle (38.8 ps) than the settling run of the sign-off run at the sweep's worst fraction
(31.8 ps, build/signoff-loop/tt4), while at ff it read less (28.7 against 37.6 ps,
build/signoff-loop/ff2). The whole runs also carry the transistor oscillator on its supply, which the
stand-in oscillator of the settling run lacks. The model_error_pct of 17.2% at tt, N = 15 is the
closest of these runs to the 20% limit.

## Lock time from a 300 ps start

After the 300 ps step the proportional path pulls the phase through zero within about 10 cycles,
but the integrator has meanwhile stored the error that it integrated during the pull-in. The loop
then overshoots to about -50 ps, just inside the first TDC threshold (56 ps where b is later and 60
ps where b is earlier at tt), where the detector reads e = -1 whatever the error. There the loop is
bang-bang: the proportional path pulls by only Kp = 2^-2 of a code for one cycle, and the integrator
gives up its excess at Ki = 2^-7 of a code a cycle (both times the gain scale), so the error sits
near -50 ps until the excess is gone.

The whole runs show this at every corner and N. The table gives the mean error from 0.5 to 1.0
us, the lowest mean of a block of ten comparisons, the start of the first block of ten whose mean
stays within 10 ps of zero from there on, and the time at which the logic asserted locked (64
comparisons within the second TDC threshold, so it does not wait for the tail). The first counted
comparison came near 0.12 us in every run.

| Run | Mean, 0.5 to 1.0 us (ps) | Lowest block mean (ps) | Settled from (us) | Logic locked (us) |
|---|---|---|---|---|
| tt, N = 12 | -53.5 | -57.8 at 0.52 us | 1.52 | 1.58 |
| ss, N = 12 | -67.4 | -92.0 at 0.92 us | 1.72 | 1.56 |
| ff, N = 12 | -39.7 | -58.3 at 0.32 us | 1.32 | 1.56 |
| tt, N = 9 | -47.0 | -53.1 at 0.52 us | 1.32 | 1.58 |
| tt, N = 15 | -65.7 | -83.7 at 0.51 us | 1.71 | 1.57 |

From a 300 ps start the loop therefore locks within the limit cycle 1.2 to 1.6 us after its first
counted comparison, of which about a microsecond is the tail. At ss the tail's worst comparison
read -98.8 ps, 1.2 ps inside the 100 ps lock bound.

Two changes would shorten the tail, neither of them built:

- A gear shift during entry: a larger Kp (two to four times) while the error is beyond the first
  threshold, with Ki unchanged. The pull-in then integrates a smaller error sum, so the integrator
  stores less, and the tail, whose length is that excess over Ki, shortens in about the same ratio.
  A larger Kp with the same Ki damps the loop more, but its phase margin against the 1.5-cycle
  latency would have to be shown in the model's margins scenario before the gains are changed.
- A finer first threshold: with the TDC's first step near 15 ps instead of 56 ps, an error of
  -50 ps would read e = -3 rather than -1, so both paths would pull three times harder and the
  tail would shrink to about a third. The detector gain near zero would rise with it, which the
  gains and the limit cycle would have to absorb.

## Settling run against the simulator step

The loop's runs use trap with a 30 ps largest step and reltol 2e-3, which halve their CPU against
the defaults, while a ring's simulated frequency and a jitter figure move with the step. `make
loop-fine-step` runs the settling run of the loop bench twice from one fit, at its usual settings
and at an 8 ps largest step with the default reltol of 1e-3, and prints both. At tt
(build/loop-fine-step/tt-n12, revision b82348e, stand-ins for the oscillator, buffer, divider and
retime, the rest schematic) both runs started from the same placement, 26.09 ps off lock:

| Figure | 30 ps, reltol 2e-3 | 8 ps, reltol 1e-3 | Difference |
|---|---|---|---|
| locked | 1 | 1 | |
| static_phase_error_ps | 0.26 | -0.69 | -0.95 |
| ref_spur_dbc | -67.6 | -62.8 | +4.8 |
| limit_cycle_pp_ps | 31.75 | 33.13 | +1.38 |
| settling spread, drift (ps) | 4.88, -3.42 | 7.05, -0.55 | |
| window count and bb misses (bb judged) | 0, 0 (57 of 75) | 0, 0 (62 of 75) | |
| CPU (s) | 695 | 1570 | |

The finer step moves the static error by under 1 ps, the limit cycle by 1.4 ps (11.9 ps from its
45 ps limit at the finer step) and the spur by 5 dB (29.8 dB from its limit). The settling run is
deterministic at one step: the usual run here repeats the sign-off run build/signoff-loop/tt3 to the
last printed digit. The 30 ps step therefore serves the settling run's rows at tt. Both runs
went beside two whole runs and other benches, so their CPU is about twice what the settling run
takes alone. ss and ff were not run at the finer step.
