# TDC first threshold too far from zero

## Seen
With the skewed line buffers, a short typical sweep (tt, schematic) set t0 only beyond 80 ps of edge difference, about 1.7 LSB. The logic reads m = 0 as an error of half an LSB, so t0 must set near one LSB.

## Cause
The start path (NOR, inverter, one buffer) and the stop path (NAND, sample driver) were matched in gate count, but the transmission-gate flop needs about 70 ps of setup before the sample edge. That setup adds directly to every threshold.

## Fix
One buffer was added between the stop gate and the sample driver. Trials with a weaker stop gate (67 ps), a fast added buffer (48 ps) and a skewed added buffer (58 ps) were run, and the fast buffer was kept. With the flop change of the note "TDC threshold moved with the previous count", the full typical sweep (bench/detector/tt) puts t0 at 45 ps for an LSB of 47 ps.
