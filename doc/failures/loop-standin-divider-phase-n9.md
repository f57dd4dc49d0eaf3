# Stand-in divider high for 5 of 9 cycles

The loop bench kept a table of the high phase of clk_fb for each N, which it writes into the
stand-in divider when the stand-ins run as written (`--standin` with `--whole` or `--hold`). The
table gave 5 high cycles for N = 9, while the logic's phase table and the `divider_phase` records of
the model tables give 4 high and 5 low. A stand-in loop at N = 9 would then have weighted the
sigma-delta fractions by the wrong phases and retimed clk_fb half a DCO cycle off the transistor
divider. The settling run of the default mode was not affected, because it takes the high phase
from the `divider_phase` record of the corner.

Found by reading the table against the records, not by a run.

Fix: the table gives 4 for N = 9, and a test of the bench library (tests/unit/test_bench_lib.py)
compares every entry with the `divider_phase` records of the tt model tables.
