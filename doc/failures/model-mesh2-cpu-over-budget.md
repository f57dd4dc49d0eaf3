# Model mesh2 takes most of the model bench's CPU

The model bench runs `zebrel-model mesh2` (500 seeded starts of the 2x2 mesh) at tt, ss and ff and
again at three corners for the planted arbiter fault, so mesh2 set most of the bench's CPU. On
this machine it took 204 to 257 s of CPU a corner (0.41 to 0.51 s a start, runs below).

Cause: perf on `zebrel-model all` at tt (40 s of mesh2) put 72% of the samples in the three
Verilated functions that hold the PI filter, and cachegrind on one start of a build with
`-fno-inline-funcs` put 70% of the instructions in its `carries` function. Verilator inlines every
call of a function on its own and keeps the function's locals in the model, so the compiler can
neither keep them in registers nor merge equal calls. `{integrator_above, integrator_negative} =
bounds(...)` also becomes one call for each bit, and each call of bounds runs two adds. Every
rising edge of clk_fb therefore ran ten Kogge-Stone prefix trees, where four distinct sums are
needed (counted by callgrind in the `-fno-inline-funcs` build, about 3400 instructions a tree).
The engine took most of the rest, in a binary heap of 32-byte events with one event for every
edge at a detector input.

Fix, with the RTL unchanged:

- The logic is verilated with `-fno-inline-funcs -fno-expand`, and the compiler is allowed to
  inline every function (model/CMakeLists.txt). The equal calls then merge, and a clk_fb edge runs
  four prefix trees.
- The engine keeps its events in a four-way heap. An edge at a detector input waits with its node
  until the node's logic is next evaluated, since nothing else reads the detector, and the edges
  are taken in the order that the queue would have given them. While an observer of the
  comparisons is set, the edges go through the queue as before. Edges that one clock edge sends to
  several channels at the same time share one event. engine.cpp is compiled with `-O3`.

Every figure of `zebrel-model all` at tt, ss and ff with the committed tables, the step trajectory
and each miss by seed stayed byte-identical. Only the `*_cpu_s` lines differ.

| Corner | mesh2 CPU before (s) | mesh2 CPU after (s) | all CPU before (s) | all CPU after (s) |
|---|---|---|---|---|
| tt | 219.42 | 105.84 | 225.94 | 109.20 |
| ss | 256.98 | 124.00 | 262.59 | 127.64 |
| ff | 244.15 | 124.00 | 250.24 | 127.36 |

These are model figures from `zebrel-model all --table tests/cases/model/tables_CORNER.txt`. The
two builds ran side by side, one thread each, on the same 8-core machine while other jobs ran.
Earlier runs of the old build took 212.69, 204.11 and 235.54 s of mesh2 at tt, ss and ff, and a
second pair at ff took 229.51 s before and 123.43 s after, so the machine's load moves these
figures by up to a quarter. The ratio of a pair is the firmer figure: 0.48 at tt and ss, and 0.51
and 0.54 in the two pairs at ff. cachegrind, which does not depend on the load, counted 2.953 G
instructions before and 1.418 G after for the first start of mesh2 at tt, and 2.976 G and 1.426 G
at ff, a ratio of 0.48 at both.

These did not help: a `split_var` of `generated` and `propagated` in a Verilator configuration
file (Verilator refuses it, because the loop index leaves the bit range unknown when the split is
made), `-fno-inline-funcs` without the compiler's inlining (4% fewer instructions),
`-finline-funcs-eager` (the same instruction count), `-fdfg-synthesize-all` (the adders' code
stays the same) and `OPT_FAST=-O3` (instruction count within 1%).
