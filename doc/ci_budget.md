# CI time

CI must end within 50 minutes on this 8-core machine and within 220 minutes of CPU, so that a
2-core machine still ends inside CI's 120 minutes. Each bench prints the CPU that it and its
simulations used (`bench_cpu_s`), and `.ci/run` is timed with /usr/bin/time on a clean clone.

## Today

`.ci/run` on a clean clone of revision fdbd1f6 took 33.7 minutes of wall time and 170.4 minutes of
CPU (10226 s). A second run on revision 122f0b2, whose benches are the same and printed the same
figures, took 38.9 minutes and 191.9 minutes of CPU (11512 s), with every loop bench 12 to 15%
slower, so the machine's speed moves these figures by that much. A third run on revision f451fb5
took 35.1 minutes and 173.4 minutes of CPU. The benches of the first run used:

| Part | tt (s) | ss (s) | ff (s) | Sum (s) |
|---|---|---|---|---|
| loop (fit, step run, settling run, model step) | 1597 | 1513 | 1994 | 5103 |
| model (fit and scenarios) | 443 | 454 | 630 | 1526 |
| divider | 312 | 288 | 327 | 927 |
| dco | 141 | 141 | 164 | 447 |
| dco_steps | 28 | 27 | 32 | 86 |
| logic | 20 | | | 20 |
| faults: arbiter_swapped_grants (model bench) | 413 | 423 | 567 | 1403 |
| faults: dco_swapped_enables (dco_steps), combiner_weight_three (logic) | 41 | 28 | 27 | 96 |
| build, unit tests, Icarus tests, lint and synthesis | | | | about 620 |

The ff loop bench set the spec stage's 1183 s of wall time, with its fit, step run and settling
run side by side. On 2 cores the slower of the two runs needs about 96 minutes of CPU a core, plus
the serial build, so it ends near 105 minutes of CI's 120.

## With the drawn arbiter and the split supply

The sign-off run of revision 90e60dd (`.ci/run` on a clean clone, started while three whole
transistor loop runs shared the machine for its first 15 minutes) took 47.1 minutes of wall time
and 270.2 minutes of CPU (15972 s user, 237 s system), with 1837 s for the spec stage and 630 s
for the faults. It ended in SIGNOFF FAIL on the faults check alone: arbiter_long_wire cannot be
judged while arbiter_offset misses without it, which signoff/pending now lists. It adds the arbiter's configuration and bench, and runs the
loop with the logic's clock charge. Figures read from its bench logs:

| Part | tt (s) | ss (s) | ff (s) | Sum (s) |
|---|---|---|---|---|
| arbiter, 30 samples a corner, both modes | | | | 1190 |
| model (fit and scenarios) | 500 | 513 | 637 | 1650 |
| dco | 185 | 186 | | |
| signoff/arbiter.toml (DRC, LVS, extraction, decision time) | | | | about 106 |

The loop bench grew by about 40% with the logic's flops: 2230 s at tt and 2841 s at ff in the
supply runs before the sign-off run, against 1597 and 1994. The arbiter_long_wire fault reruns
the arbiter bench (about 1200 s more).

`.ci/run` on a clean clone of revision ab03bfa, whose circuits and CI benches are those of revision
90e60dd and whose missed rows read as in that run, ran on this machine with nothing else running. It
took 33.1 minutes of wall time and 197.4 minutes of CPU (11547 s user, 299 s system), with 1200 s
for the spec stage and 569 s for the faults, and ended in SIGNOFF OPEN (exit 0). That is within both
budgets, against the 270.2 minutes of the run above on the shared machine. The margin of 22.6
CPU-minutes (11%) is smaller than the 13% by which runs of unchanged benches have differed, so a
slower run can exceed the budget. The bench logs of this run were not kept, so the table above is
not updated from it. The levers not yet used are a cheaper settling run with the logic's charge (the
flops are simulated at every edge of the 1.9 us run), fewer comparisons in the arbiter bench's
approximation once the offset is within its limit, and a fit that simulates fewer fine codes.

## Estimate for the benches still to come

The figures below are estimates from the runs of today's benches, not measurements.

| Bench or change | Corners | Estimate (CPU minutes) | Basis |
|---|---|---|---|
| arbiter mismatch, 30 seeds, reference and neighbour mode, extracted arbiter with its muxes and input paths | tt, ss, ff | 15 to 30 | one transient a seed and mode sweeping the skew in steps, about 5 s each as the detector fit's runs take, with a second, finer run per seed |
| arbiter DRC, LVS and extraction (signoff/arbiter.toml) | tt, ss, ff | 3 to 5 | one small cell |
| loop and model with the extracted arbiter and vdd_dco | tt, ss, ff | +10 to +15 | the extracted capacitors and the second supply network add about 10% to the runs above |
| DCO pushing figure | tt, ss, ff | +2 | two more DCO points a corner |
| layout fault (longer input wire) on the arbiter bench | tt, ss, ff | 15 to 30 | a second run of the mismatch bench |
| flow with routing (bench flow, no corners) | one | 15 to 25 | placement alone took 250 to 500 s of CPU, and routing two to three times that |
| node bench, offset of each channel with its link | tt, ss, ff | 5 to 10 | three detector channels, a few comparisons each |
| power, node at 600 MHz in lock with the logic's activity | tt | 5 to 10 | one short transistor run of the core and an OpenSTA power report |
| random jitter (impulse sensitivity, device noise, loop shaping in the model) | tt, ss, ff | 10 to 20 | one kicked and one unkicked transient and one noise analysis a corner |

Added to today's 170 to 192 minutes this gives 250 to 340 minutes of CPU, over the 220-minute
budget. The levers are the ones used here, never a stand-in: the layout fault aimed at a short
arbiter bench (one corner and a few seeds that show the offset beyond its limit) instead of the
whole mismatch run, the arbiter_swapped_grants fault aimed at a cheaper bench than the whole model
bench (it costs 1403 s today), and fewer points in the mismatch sweep away from the switching point.
If the budget still cannot be met, the key ci_time in signoff/pending gives both figures.
