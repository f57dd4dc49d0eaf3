# Arbiter bench and search bench disagree by up to 0.64 ps

## Seen
The arbiter bench was run on the mismatch samples 1 to 5 at tt and at ss, the seeds that the
search bench had run in build/arbiter-runs, and the two readings were to agree within 0.5 ps. They
differ by 0.06 to 0.64 ps, and by more than 0.5 ps in three samples (build/arbfast/runs/v3_*):

| Sample | Search bench, reference (ps) | Arbiter bench, reference (ps) | Search bench, neighbour (ps) | Arbiter bench, neighbour (ps) |
|---|---|---|---|---|
| tt 1 | -5.36 | -5.49 | 2.59 | 2.43 |
| tt 2 | 1.72 | 2.14 | -5.41 | -5.04 |
| tt 3 | 7.28 | 6.67 | 3.92 | 3.34 |
| tt 4 | 6.23 | 6.69 | 9.73 | 9.36 |
| tt 5 | -2.80 | -2.94 | -0.46 | -0.67 |
| ss 1 | -6.50 | -7.13 | 3.18 | 2.86 |
| ss 2 | 2.72 | 3.00 | -6.54 | -6.41 |
| ss 3 | 10.14 | 9.64 | 5.15 | 4.51 |
| ss 4 | 8.92 | 8.46 | 12.54 | 12.43 |
| ss 5 | -3.96 | -4.02 | -0.85 | -0.99 |

Over the 30 samples of each corner the two benches give the same sigma within 0.1 ps in both
modes (6.31 and 6.26 ps in reference mode at tt, 8.56 and 8.55 at ss, 4.77 and 4.74 at ff).

## Cause
Three differences add up, each worth a few tenths of a ps in some samples.

The 20 ps step is off by up to 0.25 ps in the search bench and 0.4 ps in this one on the two
samples below, and by a different amount in each, because their edges fall differently on the time
points. With a 5 ps step the search bench (bracket closed to 0.06 ps) and this bench (with the
whole TDC in place of its input gates) agree within 0.08 ps on tt samples 3 and 4. These runs and
the whole-TDC runs used the deck with four dither comparisons:

| tt sample, step | Search bench, bracket 0.06 ps | This bench, whole TDC | This bench, TDC input gates |
|---|---|---|---|
| 3, 20 ps | 7.31, 3.97 | 6.93, 3.66 | 6.67, 3.34 |
| 3, 5 ps | 7.25, 3.87 | 7.33, 3.86 | 6.88, 3.55 |
| 4, 20 ps | 6.28, 9.76 | 6.70, 9.37 | 6.69, 9.36 |
| 4, 5 ps | 6.53, 9.52 | 6.59, 9.60 | 6.59, 9.60 |

The TDC's input gates load a and b as the TDC does, but the readings move by up to 0.31 ps at a
20 ps step and 0.45 ps at 5 ps against the whole TDC (the whole TDC reads 0.30, -0.30, 0.25, 0 and
0 ps more in reference mode on tt samples 1 to 5). This is not the TDC's mismatch: with the TDC's
random numbers shifted by one device the reading of tt sample 3 stayed within 0.01 ps. Adding the gates that
start and stop drive changed nothing either. The toggle flop and its copy on a were not tried on
their own, and their state changes with every comparison while the input gates tie their clock
gates to the rails.

The search bench closes its bracket to 0.4 ps and reads one crossing at the pins, which puts up to
0.25 ps and 0.1 ps into each of its readings, and this bench's dither reads within half the
hysteresis (0.15 to 0.36 ps in the search bench) and 0.1 ps of the mean of both histories.

## Fix
None made. The arbiter bench is kept with the TDC's input gates and a 20 ps step, because the whole
TDC costs four times the CPU and a 5 ps step another four. Both benches carry the 20 ps step's
error.
