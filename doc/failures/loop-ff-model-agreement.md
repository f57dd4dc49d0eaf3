# Transistor step response at ff faster than the model

The default mode of the loop bench at ff (`bench/local ff bench/loop/run`, run build/loop-final/ff)
read model_error_pct = 24.4, over the limit of 20%. The same bench read 10.6 at tt and 6.2 at ss.
The transistor step run itself passed its lock entry, count and sign checks, and the settling run
locked.

The two trajectories (a - b of the 40 pairs, from 307.8 ps) agree to within 18 ps over the first
six pairs and then part. In pairs 7 to 9 the transistor loop falls by 65, 53 and 40 ps while the
model falls by 20, 43 and 32 ps:

| Pair | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 |
|---|---|---|---|---|---|---|---|---|
| transistor step run, schematic (ps) | 80.3 | 15.2 | -38.2 | -78.3 | -94.5 | -103.8 | -100.0 | -86.7 |
| model from the ff tables (ps) | 87.1 | 67.4 | 24.7 | -7.0 | -38.7 | -49.9 | -51.6 | -43.5 |

The transistor loop undershoots to -104 ps and the model to -52 ps, and most of the RMS difference
comes from pairs 7 to 21 (85% of the sum of squares). The detector of the step run read the counts that the tables allow at
every one of the first 10 comparisons, so the difference lies after the detector: in the filter's
codes, the fine step of the DCO over the codes the pull-in crosses, or the time at which a code
reaches the ring. Which of these it is was not looked into.

Not fixed. The model and its tables belong to the model bench, and the loop bench only compares
the two.

With register 11 at the word of the node's own cold start (gain scale 0.6875 at ff, run
build/loop-gain/ff), given to the logic and to the model alike, model_error_pct read 14.2%.
