# Step run at ss misses its lock entry in the tail

## Seen

In the sign-off run of revision fdbd1f6 (`.ci/run` on a clean clone), the loop bench at ss read
locked = 0 although its settling run locked (settle_locked 1, static error -0.903 ps, limit cycle
26.962 ps, every window comparison right). The step run's lock entry failed: one of its last ten
pairs (pairs 30 to 39) read -101.272 ps against the 100 ps lock bound. tt and ff read -50.6 and
-49.8 ps there. The model's step scenario on the committed ss table (`zebrel-model step`, model)
reads 88.67 ps for the same figure.

## Cause

After the 300 ps step, the integrator stores the error that it integrated during the pull-in, and
the loop overshoots into the tail that the whole runs show (doc/loop_whole_runs.md, "Lock time from
a 300 ps start"). Inside the first TDC threshold the detector reads e = -1, so the error drifts out
to that threshold before the count grows. At ss the first threshold is 84 ps, and the tail sits
between it and the 100 ps bound, with no margin. The whole run at ss read -105.1 ps at 0.94 us in
the same tail.

## Attempts

Both were tried in the model only, on the committed tables, and neither was kept.

1. Ki halved (KI = 0x81 in place of 0x71). The worst of the last ten step pairs fell to 39.41,
   29.07 and 10.87 ps at tt, ss and ff, but the band change excursion rose to 65.24, 108.09 and
   91.61 ps, because the phase error under drift goes with the ramp over Ki, and relock slowed to
   4.7 us. Boosting Ki eight times after a band change in place of four gave 68.33, 104.37 and
   91.07 ps.
2. Ki halved only until the loop's first lock, which covers the tail. The step pairs read the same
   as in attempt 1, and the excursion read 40.90, 92.36 and 104.06 ps. At ff the cold start then
   settled on a code from which the second closed-loop probe no longer fits, so the step of the
   pair below is the estimate again (note "Band change excursion in either direction").

## Open

The tail needs a change that shortens the entry without slowing the tracking after lock, and the
band change needs a step measurement that does not rest on where the loop happens to lock. A
gear shift during entry that the model judges together with a coarse-dither probe of both band
pairs, or a finer first TDC threshold at ss, are the candidates. lock_corners stays listed at ss
with its figure.
