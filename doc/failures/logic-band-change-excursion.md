# Band change excursion in either direction

## Seen

With the committed tables (tests/cases/model/tables_{tt,ss,ff}.txt), `zebrel-model drift` read
drift_excursion_ps = 98.87 at ff, over the limit of 50 ps of the band change excursion, against
39.01 at tt and 20.88 at ss. That run drifted one way from one start. The scenario now drifts up
and down from four hold offsets after lock (0, 61, 122 and 183 cycles) and prints the worst of
the eight runs. With the logic before this change it read:

| Corner | Worst up | Worst down | drift_excursion_ps |
|---|---|---|---|
| tt | 50.30 | 63.48 | 63.48 |
| ss | 21.72 | 163.61 | 163.61 |
| ff | 100.24 | 28.06 | 100.24 |

All figures in this note come from the model at N = 12 unless said otherwise.

## Cause

The closed-loop probe measures one band pair, in the direction that the locked fine code leaves
room for, and band tracking used that value in both directions. The coarse steps of neighbouring
pairs differ by a few per cent in the fitted tables (at ss, 31.15 codes for pair 36/37 and 29.73
for pair 35/36), so the direction that was not probed takes a step error of 1 to 2 codes. The
frequency error ramps the phase for the 2.5 cycles of latency, and the proportional path cancels
it only once the TDC count has grown, so the excursion goes with the step error divided by Kp.
Inside the first TDC threshold (36 ps at ff, 57 ps at tt, 84 ps at ss) the error reads ±1, so at
ss any step error above about 0.36 codes (Kp times the gain scale) ramps past 84 ps.

## Attempts

1. Gain shift alone. Kp doubled and Ki quadrupled for 64 cycles after each tracked band change
   read 45.95, 104.74 and 79.88 ps at tt, ss and ff. 128 cycles read the same. Kp times four and
   Ki times sixteen read 62.39 and 96.50 ps at tt and ss and lost lock at ff (751.95 ps,
   drift_lol = 1), so that was dropped.
2. A step per direction, without the gain shift. The probe is followed by a second probe in the
   other direction when the locked code leaves room for it with two codes to spare, and tracking
   keeps one value for the pair above and one for the pair below. After a change, the pair just
   crossed becomes the value for the way back. This read 63.48, 163.61 and 33.65 ps. At ff the
   node locks near fine 32 and both probes fit. At tt and ss it locks near fine 39, where the pair
   below cannot be reached from the locked frequency at all (39 + 30 codes is past fine 63), so
   that direction still uses the estimate.
3. Both together, which is kept: 45.95, 104.74 and 36.03 ps. No run raised lol.

## Result

| Corner | Worst up | Worst down | drift_excursion_ps | drift_lol |
|---|---|---|---|---|
| tt | 39.00 | 45.95 | 45.95 | 0 |
| ss | 29.93 | 104.74 | 104.74 | 0 |
| ff | 32.19 | 36.03 | 36.03 | 0 |

With `--divide`, the worst excursion at N = 9 to 15 is at most 37.37 ps at tt and 39.11 ps at
ff. At ss every N reads at most 33.27 ps except N = 12 (104.74 ps, down), so the row is still
missed at ss.

The ss case is the pair below a node locked at coarse 36, fine 38.7. No closed-loop probe at the
locked frequency can reach that pair, and the 84 ps first threshold leaves 0.36 codes of
tolerance that the pair-to-pair spread exceeds. Two ways remain open: a probe that dithers the
coarse code with a small duty while the fine code is held at 63, so that the loop's shift of x
reads the missing step, and a finer first TDC threshold at ss, which is a detector change.

## Cost

The second probe adds about 1500 reference cycles to a cold start where it runs. In 500 seeded
2x2 starts the slowest start rose from 8033, 7997 and 8037 cycles to 9284, 9235 and 9453 at tt,
ss and ff, against the budget of 12000, and every start and restart stayed good. The cold
scenario's slowest lock at ff rose from 136.58 to 166.48 us.
