# 4x4 neighbour error over the stretch limit

The model's 4x4 scenario (fitted tt table, seed 1, `zebrel-model mesh4`) read
mesh4_neighbour_error_ps = 69.3, over the stretch limit of 60 ps, at the pair (0,0)-(1,0).

## Measurement

The scenario paired only the rising edges of clk_fb, one in N DCO edges. The routers take the
DCO's clock, and between divided edges the neighbours' DCOs run on their own dithered codes, so
their phases move apart inside each reference cycle. The scenario now pairs every DCO edge of a
node with the nearest DCO edge of each neighbour, and prints the divided-edge figure beside it.
At tt, seed 1, the error reads 73.0 ps on DCO edges and 69.6 ps on clk_fb edges.

## Shares

Each run below changes one source at tt and runs seeds 1 to 8 (DCO edges, 1024 cycles from 256
cycles after every node uses its bidirectional set). The mean of a pair is its static error, and
its spread the peak to peak about that mean.

| Run | Error, mean of 8 seeds (ps) | Error, worst seed (ps) | Largest pair mean, mean of 8 (ps) |
|---|---|---|---|
| nominal | 43.8 | 73.0 | 19.3 |
| arbiter offsets zero (`--arbiter-sigma-ps 0`) | 32.6 | 35.6 | 6.1 |
| link mismatch zero (table copy) | 43.5 | 61.4 | 21.2 |
| frequency mismatch zero (`--frequency-sigma-pct 0`) | 44.3 | 74.9 | 25.0 |
| no mismatch at all | 28.6 | 29.4 | 4.0 |
| one cycle more latency (detector_valid_s + 20 ns) | 46.0 | 56.6 | 18.1 |
| one cycle more latency, no mismatch | 38.2 | 42.0 | 6.5 |
| window 8192 cycles later | 38.4 | 51.7 | 17.0 |
| window 8192 cycles later, arbiter offsets zero | 30.9 | 33.5 | 5.0 |

Without mismatch the two limit cycles of a pair give a spread of about 52 ps and an error of
29 ps, which is the floor. The arbiter offsets dominate what lies above it: offsets drawn with
sigma 6.7 ps leave pair means of up to 42 ps, because the slow modes of the bidirectional 4x4
(eigenvalues down to 0.04 of a node's gain) follow a sum of offsets over many nodes. The 2 ps link
mismatch adds little on average but 13 ps at seed 1 by the same path, and the frequency mismatch
adds nothing once locked. One more cycle of latency raises the floor by 10 ps. The window also
begins while the slow modes still settle from the switch to the bidirectional set: 8192 cycles
later seed 1 reads 51.7 ps instead of 73.0 ps.

## Status

Not fixed. The figure stays over 60 ps at seed 1 until the arbiter offset is held well under its
limit or the slow modes are damped. The window start was left as it is, because a window 8192
cycles later would double the scenario's CPU.
