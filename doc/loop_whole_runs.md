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
