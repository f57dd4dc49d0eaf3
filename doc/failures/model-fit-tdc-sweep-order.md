# First TDC threshold of the model fit moved with the sweep order

## Seen
Two model fits at tt (schematic) with the comparisons in a shuffled order of alternating sign put
`tdc_threshold_s - 1` at 25.3 ps and at 47.6 ps. The two runs differed in the set of swept delays
and in the comparison period (8 and 7 ns), so each point followed another comparison. A history
run (tt, build/model-fit/dev/tt/h2_p7, repeated with 20 ns comparisons in h2_p20) gave these
counts for b leading a:

| Previous comparison | b leads by 24 ps | 26 ps | 30 ps | 34 ps |
|---|---|---|---|---|
| a led by 96 to 312 ps (count 1 to 5) | 0 or 1 | 1 | 0 | 0 or 1 |
| equal edges (count 0) | 0 | 0 | 0 | 0 |
| b led by 240 ps (count 4) | 0 | 0 | 0 | 0 |

After a count of 0, or after b led, the count stays 0 up to 44 ps and reaches 1 at 48 ps. The plus
side showed no such effect (1 at 48 ps, 0 at 44 ps, after every history tried).

## Cause
The detector reads a count of 1 for small early-b delays after a comparison in which a led with a
count of one or more, and the reading is not monotonic in the delay. What inside the TDC causes it
was not analysed here. The shuffled order gave some points that history and not others, and the
fit's first pass then bracketed the threshold on a single early reading.

## Fix
The fit orders each side from its widest delay in to zero, so every comparison follows a slightly
wider one of the same sign, as during pull-in. Three fits at tt in that order gave 47.6 ps. The
detector's own behaviour is open and is left to the detector channel.
