# Whole transistor loop runs

The whole run closes the loop of one node with every analog block on transistors (the arbiter
extracted from its drawing, the other blocks as schematics with junction areas and estimated wire
loads) and the logic in d_cosim, and runs it from a warm start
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

Whole runs (`bench/loop/study whole`) of `make loop-corners`, on the netlists that bench/local writes (the drawn arbiter as extracted, every other block as its schematic):

| Corner | N | Folder | Revision | Run | locked | static_phase_error_ps | ref_spur_dbc | limit_cycle_pp_ps | model_error_pct | whole_start_error_ps | whole_tail_static_phase_error_ps | whole_logic_lock_us | whole_cpu_s | Failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | build/loop-corners/tt-n12 | e314250 | finished | 1 | 0.208 | -58.116 | 35.359 | 11.444 | 283.903 | -62.475 | 1.6573 | 5485.3 |  |
| ss | 12 | build/loop-corners/ss-n12 | e314250 | finished | 1 | 0.876 | -69.14 | 25.623 | 9.084 | 297.547 | -79.639 | 1.6375 | 4802.3 |  |
| ff | 12 | build/loop-corners/ff-n12 | e314250 | finished | 1 | -0.701 | -56.706 | 28.641 | 28.784 | 284.521 | -52.108 | 1.6372 | 6516.5 |  |

<!-- loop-corners end -->

The three runs were made on revision e314250, whose circuits are those of the sign-off run: the
arbiter extracted from its drawing, every other block as its schematic, the ring and its output
buffer on vdd_dco, and the clock charge of the synthesised logic's flops drawn from vdd, each pin
through its own 1 ohm and 1 nH. Every run locked, met the specification's limits over its window
and settled within it, and read the count, bb and sign of its first counted comparisons right
(whole_count_ok 1, whole_bb_misses 0, whole_sign_ok 1). The model_error_pct of 28.8% at ff is
above the 20% limit, as in the sign-off run's step run at ff (failure note "Transistor step
response at ff faster than the model"). The three went side by side with other work on a fully
loaded machine, so their CPU (4802 to 6517 s of simulation) is about 2.5 times what the earlier
runs below took.

### Runs before the split supply and the drawn arbiter

These runs were made on revision 7225ad1, with every block as its schematic and one supply for
the whole core, before the ring moved to vdd_dco and the loop bench drew the logic's clock charge.
Their model_error_pct was taken over the first 40 pairs from pair 0, before the window started at
the first pair that a correction reaches.

| Corner | N | locked | static_phase_error_ps | ref_spur_dbc | limit_cycle_pp_ps | model_error_pct | whole_start_error_ps | whole_tail_static_phase_error_ps | whole_logic_lock_us | whole_cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 1 | -1.041 | -61.757 | 31.639 | 5.382 | 302.288 | -54.999 | 1.6573 | 2041.3 |
| ss | 12 | 1 | 1.225 | -66.386 | 25.05 | 7.985 | 305.302 | -74.426 | 1.6375 | 1803.5 |
| ff | 12 | 1 | -3.157 | -57.49 | 26.436 | 14.713 | 291.298 | -45.001 | 1.6372 | 2543.7 |
| tt | 9 | 1 | 1.824 | -62.17 | 31.621 | 9.872 | 289.477 | -56.261 | 1.6628 | 2072.8 |
| tt | 15 | 1 | -1.17 | -59.357 | 24.174 | 19.883 | 292.332 | -71.904 | 1.6341 | 2145.5 |

Every one of them locked, met the specification's limits over its window and settled within it,
and read the count, bb and sign of its first counted comparisons right. Two or three went side by
side, so their CPU (1804 to 2544 s) is a little above what one takes alone.

The whole runs sit at the integrator fraction that their own presets give, while the sign-off
run's settling run sits at the worst fraction of the model's sweep. The whole runs also carry the
transistor oscillator on its supply, which the stand-in oscillator of the settling run lacks.

## Lock time from a 300 ps start

After the 300 ps step the proportional path pulls the phase through zero within about 10 cycles,
but the integrator has meanwhile stored the error that it integrated during the pull-in. The loop
then overshoots to about -50 ps, just inside the first TDC threshold (56 ps where b is later and 60
ps where b is earlier at tt), where the detector reads e = -1 whatever the error. There the loop is
bang-bang: the proportional path pulls by only Kp = 2^-2 of a code for one cycle, and the integrator
gives up its excess at Ki = 2^-7 of a code a cycle (both times the gain scale), so the error sits
near -50 ps until the excess is gone.

The whole runs above show this at every corner and N. The table gives, from each run's detector
edges (every counted comparison after 0.1 us, read with zebrel-measure from the run's waveform),
the mean error from 0.5 to 1.0 us, the lowest mean of a block of ten comparisons, the worst single
comparison after 0.3 us, the start of the first block of ten whose mean stays within 10 ps of zero
from there on, and the time at which the logic asserted locked (64 comparisons within the second
TDC threshold, so it does not wait for the tail). The first counted comparison came near 0.12 us
in every run (0.14 us at N = 9).

| Run | Mean, 0.5 to 1.0 us (ps) | Lowest block mean (ps) | Worst after 0.3 us (ps) | Settled from (us) | Logic locked (us) |
|---|---|---|---|---|---|
| tt, N = 12 | -55.0 | -67.1 at 0.54 us | -80.9 | 1.44 | 1.66 |
| ss, N = 12 | -74.9 | -97.0 at 0.82 us | -105.1 | 1.66 | 1.64 |
| ff, N = 12 | -44.7 | -70.2 at 0.38 us | -80.8 | 1.14 | 1.64 |
| tt, N = 9 | -56.3 | -68.3 at 0.56 us | -75.6 | 1.32 | 1.66 |
| tt, N = 15 | -71.9 | -90.9 at 0.49 us | -93.1 | 1.47 | 1.63 |

From a 300 ps start the loop therefore locks within the limit cycle 1.0 to 1.5 us after its first
counted comparison, of which about a microsecond is the tail, and the logic's locked rises 1.5 us
after it. At ss the tail's worst comparison read -105.1 ps at 0.94 us, beyond the 100 ps lock
bound, so the logic's lock count restarted there. The lock time row (at most 5 us from a cold
start, model) is not at risk, but the tail is the part of the entry that a design change would
shorten.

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
