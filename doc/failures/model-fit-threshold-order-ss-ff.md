# TDC thresholds of the model fit moved by one bracket with the sweep order

## Seen
The fit that measures only the grid points that decide a bracket (every second grid point, then
the grid points inside each bracket, then the refining points by halves) gave the same thresholds
as the fit that measured the whole grid at tt, within 0.02 ps. At ss one threshold moved and at ff
two, each by one 8 ps bracket (schematic, fits run outside the sign-off command with its header):

| Corner | Threshold | Whole grid | Deciding points only | Reading that changed |
|---|---|---|---|---|
| ss | minus, count 6 | 429.84 ps | 421.83 ps | b leading by 424 ps read 5, now 6 |
| ff | plus, count 3 | 130.67 ps | 138.65 ps | 128 ps is no longer measured, and 136 ps reads 2 in both |
| ff | minus, count 7 | 317.33 ps | 309.35 ps | b leading by 312 ps read 6, now 7 |

At ff the whole-grid fit already read 128 ps as 3 and 136 ps as 2, so its bracket rested on a
reading against the order (`tdc_misreads` 1).

## Cause
The count near these thresholds follows the comparisons before it, as in the failure note "First
TDC threshold of the model fit moved with the sweep order". Short runs at the corner separated
the order from the timing. At ss, 424 ps after 496 ps read 6 with the fit's shorter timing and also
with the whole-grid fit's 3.5 ns hold and 3.5 ns clearing time, while 424 ps after 440 and 432 ps
read 5 with the shorter timing. At ff, 312 ps read 7 after 336, 328 and 320 ps with either timing,
so there the whole-grid reading of 6 came from a longer history. The shorter comparisons are not
the cause.

## Fix
None in the fit. Each of these thresholds lies within a fraction of a ps of a grid point, so its
bracket can move by one step with the order, and the tables place it with that uncertainty. The
deciding-points fit also measures fewer points, so it finds fewer readings against the order, and
`tdc_misreads` reads 0 at ff where the whole grid read 1.
