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

## Cause, pair by pair

The step runs of the sign-off run, build/loop-gain and build/loop-final were compared with the
model pair by pair: the TDC taps at each capture, the fine enables either side of the preset, the
clk_fb periods, and, in the model, x, the integrator and the combined error read out of the
Verilated logic. Three causes were found, none of them the latency or the sigma-delta's weighting,
which match (the first code of the step reaches the ring 2.51 cycles after the first counted pair
in both).

1. The model's step scenario reloaded x and the integrator three to five cycles after its filter
   had started, which dropped the fine code back to the preset for a cycle. This was the jump in
   pairs 5 to 7 at ff. It is fixed in the model (see "Model step response reloaded its codes after
   the filter had started").
2. At the preset the DCO in the loop runs 130 to 280 ppm slower than the tables, because the fit
   runs the oscillator without the divider's load and interpolates the fine code over 8 codes (see
   "DCO points of the model fit miss the divider's load"). At tt and ss the reload of cause 1 had
   hidden this.
3. Near lock the TDC in the loop reads its first count later than the tables at ff. In the sign-off
   run the first threshold with b late lies between 45.4 and 51.0 ps (the largest |a - b| that read
   0 and the smallest that read 1), against 36.7 ps in the tables, so the transistor loop holds its
   undershoot near -40 ps with e = -1 while the model reads e = -3 and pulls back to -15 ps. In
   build/loop-gain the same threshold lay between 41.9 and 42.9 ps. At ss the sign-off run's loop
   read its first two counts with b early 1 to 21 ps and 8 to 35 ps later than the tables. Three
   differences between the fit and the loop could move it: the fit drives the mux inputs from
   sources with 100 ps edges, loads the outputs lighter than the loop deck does, and reads each
   threshold after a wider comparison of the same sign, while near lock the loop's comparisons
   follow counts of 0 (see "First TDC threshold of the model fit moved with the sweep order"). Which
   of them does was not tested.

The figures below are the model's step response against the transistor step runs (schematic), with
the tables of each run and with copies of them that hold single fine codes measured with the
divider's load:

| Model and tables | sign-off run tt, ss, ff | build/loop-gain tt, ss, ff | build/loop-final tt, ss, ff |
|---|---|---|---|
| before the fix, run's tables | 13.2, 7.6, 24.0 | 13.2, 11.1, 14.2 | 10.6, 6.2, 24.4 |
| with the fix, run's tables | 22.4, 21.4, 4.4 | 22.4, 19.2, 20.3 | 22.4, 15.9, 8.1 |
| with the fix, DCO points with the divider's load | 12.7, 9.4, 14.6 | 12.7, 10.0, 6.8 | 16.4, 7.1, 11.0 |
| before the fix, DCO points with the divider's load | 29.3, 24.7, 28.9 | 29.3, 22.2, 29.4 | 30.0, 13.2, 30.1 |

With the fix alone, tt and ss of the present tables read over 20%. With DCO points measured with
the divider's load the figures lie between 6.8 and 16.4%, and cause 3 remains in them. As a
diagnostic only, since the value comes from the transistor run itself, a copy of the sign-off
run's ff tables with the first threshold with b late at 48 ps (the middle of what its loop read)
gave 5.2% in place of 14.6%. The same 48 ps gave 15.3% in place of 6.8% for build/loop-gain, whose
loop read the threshold near 42 ps, so the figure at ff follows the first threshold closely.

## Result
With the model's step fixed and the fit measuring the DCO with the divider's load (single codes
over one whole clk_fb cycle), the sign-off run of revision fd78396 read model_agreement 9.5, 8.7
and 7.0% at tt, ss and ff (step run on the schematic against the model). Cause 3, the first TDC
threshold that the fit's detector runs place 5 to 14 ps from where the loop reads it at ff, was
not changed and remains in these figures.

## With the window from the first reachable pair

In the sign-off run of revision fdbd1f6 the agreement is taken from pair 3, the first that a
correction reaches, and ff read 20.819% against 20 (tt 7.304, ss 10.233). The transistor loop and
the model agree to within 8 ps up to pair 10. From pair 11 to 24 the transistor loop sits at -54 to
-81 ps while the model decays from -39 to -22 ps, so the transistor tail drains more slowly. Those
pairs lie beyond the first TDC threshold at ff (36 ps in the table). The step run checks the
count of its first 10 comparisons only, so whether the detector or the stages after it cause the
slower tail was not looked into, and model_agreement stays listed at ff with its figure.
