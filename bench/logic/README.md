# Logic bench

The logic bench runs the Verilated zebrel_logic inside the loop model's DCO, divider, detector
and reference, and checks the logic's outputs and registers against expectations that the bench
works out for itself from the register map and the model tables. It then runs the Icarus reset
test.

The tables are typed from the plan's design values, not fitted at a corner of the kit:
tests/cases/logic/tables_nominal.txt, tables_slow.txt and tables_fast.txt. The nominal design
point has a linear DCO of 320 MHz with every unit off, 12 MHz a coarse unit and 0.426 MHz a fine
unit, and a TDC of 50 ps a tap. The slow and fast points run the DCO at 0.7 and 1.3 times that, as
the plan assumes for the extremes, with every delay scaled the other way. Each value carries its
source in a comment. The sign-off command runs it as the command bench `logic`, whose figure logic.failures must
be 0.

The bench program, zebrel-logic-bench, is built by the project's CMake from the model library and
the same Verilated logic as zebrel-model, so any change in rtl/ reaches it at the next build.

## Running

```
bench/local tt bench/logic/run
make logic-bench
signoff sim signoff/zebrel.toml logic --corner tt
```

bench/logic/run configures and builds the program in build/cmake, runs every case with the three
design tables, and runs tests/rtl/run.sh with tb_reset alone. A missing or garbled table stops the
bench, and a reset test that cannot run counts as a failure. The script exits non-zero when the
build, a table, the program or the reset test cannot run.

You can run one case of the program on its own:

```
build/bin/zebrel-logic-bench --nominal tests/cases/logic/tables_nominal.txt \
  --slow tests/cases/logic/tables_slow.txt --fast tests/cases/logic/tables_fast.txt --case combiner
```

## Cases

Each case prints its name, one line for every check with pass or FAIL, and its result. Detector
errors are forced through the model's detector, which keeps its timing and toggle and only takes
the bench's decision.

| Case | Set-up | Checks |
|---|---|---|
| cold_start | one node in reference mode at N 9, 12 and 15 (nominal), N 15 (slow) and N 9 (fast), its DCO scaled so that the target slides over one coarse step in 8 places | the coarse code at the DCO in each search window follows the binary search on the logic's own COUNT values; each count lies within 2 of the table; the nearer of the final band and the one above is kept, and its fine span holds the target; the sequencer states; the measurement windows; register 11 within one LSB of the result of the logic's counts, and within the range that counts within 2 of the table give; locked within 12000 cycles without lol; enable pairs |
| cal_fail | N x 50 MHz 10% beyond the slowest code (N 15) and the fastest (N 9); clk_fb stopped in the third search window | the search ends at code 63 or 0 on the wrong side; cal_fail and state 7; no change of the enables and CODES at fine 32 for 512 cycles; cal_fail within 345 cycles of the stop |
| refused_writes | a stopped node | reset values; every word of CTRL, DIV, the weights, the gains, LOCK and CAL, the boundaries of FINE_PER_COARSE, some words of CAL_FINE and of the read-only registers: a refused word leaves the value and raises bad_write (port and STATUS) until a restart clears it, an accepted one reads back without its reserved bits; a read-modify-write of DIV is accepted, and DIV is taken at restart |
| stopped_input | node (0,1) of a locked unidirectional 2x2 halted with clk_fb low, then high | node (1,1) flags channel N as stopped and raises lol within 16 cycles; with channel W forced to +-1, ERROR reads +-2 quarter codes, so channel N feeds zero |
| band_change | one node locked from cold at N 12, its DCO slowing by one fine step every 256 cycles | one coarse step up; the coarse enables and the fine code move in the same evaluation, at a falling clk_fb edge, by the FINE_PER_COARSE of register 11 within 2 codes; no other fine step of 3 codes within 8 cycles; no saturated comparison from 64 cycles before the step; no lol |
| mesh_restart | a 2x2 in bidirectional lock, each node restarted in turn | mesh_locked falls within 16 cycles; every other node drops the bidirectional set within 4 cycles of that; the set returns 256 to 260 cycles after mesh_locked rises again; no lol on the restarted node |
| opposite_channels | node (1,1) of a locked unidirectional 2x2 (N 2, W 2) restarted warm with N forced to +15 and W to -15 | ERROR reads 0, both channels live, locked and lol stay low for 1024 cycles; with +1 and -1 instead, locked rises |
| combiner | centre node of a 3x3 with 13 weight sets that put every code on every channel, least gains, and 6 forced error vectors each | ERROR equals the sum of weight times error over four, with weights 0, 1, 2 and 4 |
| disable | one node locked from cold at N 12, then CTRL enable = 0, which stops its oscillator | dco_en low; locked falls and lol rises within 8 cycles of the write, on the ports and in STATUS; the next start clears lol within 4 cycles and locks again |
| reference_restart | a 2x2 in bidirectional lock restarts the reference node (0,0) | link_en of (0,0) falls within 4 cycles and rises within 6 cycles after its locked; no comparison on the channels that face it in between; (0,1) and (1,0) flag the channel stopped within 16 cycles, hold their coarse code and their fine code within 4, and keep link_en high through their lol; bidirectional lock again within 12000 cycles, with no lol on (0,0) |
| live_and_restarting | node (0,1) of a locked unidirectional 2x2 restarts, so (1,1) keeps W live and loses N | the link_en checks for (0,1); (1,1) flags N stopped, keeps W live, holds its codes and its link_en, and tracks (1,0) on W with no comparison beyond 13 and a mean within 50 ps; the 2x2 locks again |

The reset test (tests/rtl/tb_reset.sv) runs clk_fb and clk_half at the divider's N = 15 phases from
time 0, with the detector outputs and mesh_locked unknown through the band search. It locks the
node with a detector that alternates +1 and -1, stops clk_fb and clk_half, checks that lol rises
within 8 cycles, disables the node, reads STATUS and lets a restart time out. Every output is
sampled every 0.5 ns, and an unknown one in any sample fails.

A lol on a node that follows a restarted node is printed but not judged, since that node has lost
its input while the restarted node searches its band.

## Figures

| Figure | Meaning |
|---|---|
| bench_checks | checks that the program made |
| bench_failures | checks that failed |
| reset_failures | failures of tb_reset, at least 1 when it could not run |
| bench_cpu_s | CPU of the program and the reset test, build excluded |
| failures | bench_failures + reset_failures, the figure of the logic_bench row |

## Known misses

None. The stopped_input case failed its two checks for a clock stopped high until the detector's
toggle was made to follow input b (failure note "A neighbour clock stopped high still feeds the
filter").

## Planted fault

tests/faults/combiner_weight_three.patch makes the combiner weigh code 3 by 3 instead of 4. Code 3
is the reference node's weight on channel N, so with the patch no channel of weight code 3 feeds
the filter and no node locks. In a copy of the tree with the patch, `bench/logic/run` (model, the
three design tables) failed 49 checks in every case but cal_fail and refused_writes, the reset
test still passing (bench_failures 49, reset_failures 0). Without the patch the same bench read
bench_failures 0.
