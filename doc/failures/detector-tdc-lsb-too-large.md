# TDC LSB too large with balanced line buffers

## Seen
The first typical sweep of the detector bench (tt, 1.8 V, 27 C, schematic) stepped the thermometer every 80 to 85 ps, against the 35 to 60 ps that the plan sets for the LSB at tt. A line on its own, with the sampling flops removed, still gave 54 ps a buffer.

## Cause
Each buffer was two minimum balanced inverters. Every tap drives the next buffer and the open master latch of its flop, so one buffer carried about three inverter loads, and a balanced inverter pays for the edge that the line never uses.

## Fix
The buffers are skewed for the rising start edge. The first inverter has a 0.84 um nfet and a 0.42 um pfet, and the second a 1.68 um pfet and a 0.42 um nfet. A line with its flops then gives 46 ps a buffer at tt. The falling edge is slower, which is harmless because the line has about 10 ns to clear between comparisons.
