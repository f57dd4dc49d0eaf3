# Combiner weight fault in the logic bench

The planted fault tests/faults/combiner_weight_three.patch makes the combiner weigh code 3 by 3
instead of 4. In a copy of the tree with the patch, recorded with revision 0a05ee7,
`bench/logic/run` (model, the three typed design tables) failed 49 checks, in every case but
cal_fail and refused_writes, while the reset test still passed (bench_failures 49, reset_failures
0). Without the patch the same bench read bench_failures 0.

Cause: no weighting select matches a weight of 3, so a channel of code 3 adds nothing to the
combined error. Code 3 is the reference node's weight on channel N (WEIGHT_UNI resets to 0x03), so
the reference node gets no error and no node locks.

Fix: none, since the fault is planted. The patch stays in tests/faults, and the sign-off command
reruns the logic bench with it and expects the row logic_bench to fail. The logic has changed since
that run (link_en now rises at the loop's first lock, revision 5384fe9), and the count was not taken
again, so today's count of failed checks may differ.
