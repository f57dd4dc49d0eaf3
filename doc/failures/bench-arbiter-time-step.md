# Arbiter switching point moved with the time step

## Seen
The first offset deck drove a and b from behavioural PWL sources and ran each comparison with a
50 ps largest step. With nominal devices at tt its switching point came out -1.1 ps after a late b
and -12.6 ps after an early b. A sweep of the skew in 2 ps steps then read bb high, low and high again
within 14 ps, while the same sweep with a 5 ps step flipped once, between 0 and 2 ps.

With tanh edges in place of the PWL corners, a 40 ps step still gave a switching point beyond the
5 ps step's by more than 0.4 ps, and a 30 ps step at ff read bb out of order within 0.3 ps of the
switching point. Steps of 5 to 20 ps flipped once. Against the 5 ps step, a 20 ps step read the
switching point within 0.4 ps at tt and ss and within 0.8 ps in neighbour mode at ff, on one sample
of each (tt and ss after both histories in reference mode, ff after both histories in both modes).

Finer steps only around the second comparison did not help. A source with corners every 20 ps
there and a 100 ps step elsewhere still moved the switching point after an early b by more than
0.25 ps, so the first comparison's state must be integrated as finely as the race.

## Cause
A PWL corner of b that a large step passes over shifts the edge by a part of the step, and that
part changes with the skew. Even with smooth edges the race is decided by a few millivolts on the
latch nodes, less than the truncation error of a step of 30 ps or more.

## Fix
Both sources are smooth tanh edges and the largest step is 20 ps, which caps every run at that
step (about 380 time points at tt). The search stops at a 0.4 ps bracket, since a finer one would
resolve less than the step's error.

## Also met
ngspice expands `{first+high}` inside a B-source expression as `(first) + (high)` without outer
parentheses, so `time-{first+high}` read `time - first + high`. Each edge time of the deck is its
own parameter.
