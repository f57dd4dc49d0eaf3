# Logic bench

zebrel-logic-bench runs the Verilated zebrel_logic inside the loop model's DCO, divider, detector
and reference, and checks its outputs and registers against expectations that it works out from the
register map and the tables. bench/logic/run, the sign-off command bench `logic`, builds it with
CMake, runs every case and then the Icarus reset test.

The tables are typed from the design targets, each value with its source (tests/cases/logic), so no
corner of the kit bears on the bench. The nominal point takes the targets at tt, and the slow and
fast points scale the DCO by 0.7 and 1.3 and the delays the other way.

## Cases

| Case | Set-up and checks |
|---|---|
| cold_start | N 9, 12, 15 (nominal), 15 (slow), 9 (fast), target slid over a coarse step in 8 places: search on the logic's counts, nearer band, register 11, lock in 12000 cycles without lol |
| cal_fail | targets 10% beyond both DCO ends, clk_fb stopped in the search: cal_fail, state 7, enables held |
| refused_writes | every register: a refused word keeps the value and raises bad_write until a restart |
| stopped_input | neighbour halted high or low: channel stopped, fed as zero, lol within 16 cycles |
| band_change | DCO slowing: coarse up one and fine down by FINE_PER_COARSE on one clk_fb edge, no lol |
| mesh_restart | bidirectional 2x2, each node restarted: bidirectional set off within 4 cycles of mesh_locked falling, back 256 to 260 cycles after it rises |
| opposite_channels | channels at +15 and -15: ERROR 0, locked stays low, then +1 and -1 lock |
| combiner | 13 weight sets, 6 error vectors: ERROR is the weighted sum over four |
| disable | CTRL enable = 0: locked falls and lol rises within 8 cycles |
| reference_restart | reference node restarts: link_en low within 4 cycles until its loop's first lock, no comparison on the facing channels, followers hold codes and links, the mesh relocks |
| live_and_restarting | one neighbour restarts: the live channel stays within 13 LSB and 50 ps mean |

A lol on a follower of a restarted node is printed and not judged.

tb_reset runs clk_fb and clk_half at the N = 15 phases from time 0, with the detector outputs and
mesh_locked unknown through the band search. It locks, stops the clocks, disables the node and lets
a restart time out. An output that is unknown in any 0.5 ns sample fails.

## Figures

| Figure | Meaning |
|---|---|
| bench_checks, bench_failures | checks made and failed by zebrel-logic-bench |
| reset_failures | failures of tb_reset, at least 1 when it could not run |
| failures | bench_failures + reset_failures (row logic_bench) |
| bench_cpu_s | CPU of the cases and the reset test |

No case is listed as a known miss. The planted fault tests/faults/combiner_weight_three.patch maps
weight code 3 to a weight of 3, so a reference node (code 3 on channel N) gets no error and cannot
lock.

## Commands

| Command | What it runs |
|---|---|
| `signoff sim signoff/zebrel.toml logic --corner tt` | the bench as the sign-off command runs it |
| `make logic-bench` | bench/logic/run into build/logic-bench/run |
| `build/bin/zebrel-logic-bench --nominal FILE --slow FILE --fast FILE --case combiner` | one case |
