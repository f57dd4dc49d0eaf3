# Arbiter offset from device mismatch near the limit

## Seen
The arbiter alone, with its first sizes (minimum buffers, 1 um latch nfets), was run at tt in a plain ngspice deck outside the project benches, with the kit's mismatch models (section tt_mm, seeds 1 to 10). Each sample swept b against a in 1 ps steps in one transient. The switching point had a mean of 1.9 ps and a standard deviation of 6.1 ps, so 3 sigma reached 18 ps against the specification's 20 ps, with nothing left for layout.

## Cause
The input buffers and the latch were sized for speed only. Their threshold mismatch, over a few tens of picoseconds of edge, moved the decision by several picoseconds.

## Fix
Every buffer and latch device was made twice as wide. The same ten seeds then gave a mean of -0.3 ps and a standard deviation of 3.0 ps, so 3 sigma is about 9 ps (schematic, tt). The extracted arbiter still needs its own mismatch bench.
