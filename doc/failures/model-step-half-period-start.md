# Model step lost its first counted pair near half a period

## Seen
`zebrel-model step` was run at N = 9 to 15 on the committed tables of tt, ss and ff, once with
register 11 at its reset value and once with the word of the node's own cold start
(`zebrel-model calibrate`), 42 runs in all. Three stopped: tt N = 13 and N = 15 with the cold
start's word ("moving the reference changed the first counted pair", "no room to move the
reference") and ss N = 10 without it ("no room"). Two more, ss N = 12 with the word and ss N = 13
without it, wrote trajectories that count from a pair the logic did not act on first once the
reference had been moved, so the response starts a cycle late: at ss, N = 12 pair 3 read 301.5 ps
where the repaired scenario reads 283.2 ps. The loop bench starts its step from the cold start's
word at any N, so it would meet these.

## Cause
The warm restart leaves the held clock's a edges anywhere within a period of the reference edges,
and in these five runs the first counted pair lay 8.5 to 9.9 ns from its b edge. Near half a period a
and b overlap twice a cycle and strobe twice, so a comparison's index no longer names a pair once
the reference edge is moved. A b edge that late also gives a detector result that settles after
the capture: changing the first counted comparison of the unmoved run at ss, N = 13 moved the code
3.55 cycles after its a edge, where in lock it takes 2.55.

## Fix
The scenario now runs the warm start once to read how far the reference lies from the first a
edge, and in every later run moves the reference by that much (within half a period) at the
edge that writes the warm restart, before any pair counts. The first counted pair then lies within
9 ps of its b edge, and only its own reference edge is moved to give the wanted error, as before.
The scenario also changes the first counted pair once more in the moved run, and refuses to go on
when that moves no code. All 42 runs now complete, each with a latency of 2.46 to 2.61 cycles and
pair 3 as the first that a correction reaches (`zebrel-model step --divide N [--fine-per-coarse W]
--table tests/cases/model/tables_C.txt`).
The trajectory at tt, N = 12 with the reset word is the same, pair for pair, as before the change.
