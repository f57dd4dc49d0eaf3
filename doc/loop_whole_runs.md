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
<!-- loop-corners end -->

## Lock time from a 300 ps start

After the 300 ps step the proportional path pulls the phase through zero within about 10 cycles,
but the integrator has meanwhile stored the error that it integrated during the pull-in. The loop
then overshoots to about -50 ps, just inside the first TDC threshold (56 ps where b is later and 60
ps where b is earlier at tt), where the detector reads e = -1 whatever the error. There the loop is
bang-bang: the proportional path pulls by only Kp = 2^-2 of a code for one cycle, and the integrator
gives up its excess at Ki = 2^-7 of a code a cycle (both times the gain scale), so the error sits
near -50 ps until the excess is gone.

In the whole run at tt (build/loop-corners/tt-n12) the error crossed zero near 0.32 us, averaged
-57.8, -50.8 and -48.4 ps over the blocks of ten comparisons from 0.52, 0.72 and 0.92 us, came back
to -15.1 ps from 1.32 us and stayed within the limit cycle from 1.52 us on. From the first counted
comparison at 0.117 us the loop therefore takes about 1.4 us to lock, and the logic asserted locked
at 1.58 us.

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
