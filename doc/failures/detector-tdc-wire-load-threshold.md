# TDC first threshold moved with the wire loads

## Seen
After the estimated wire capacitors and the toggle flop were added to the TDC, the full typical sweep (bench/detector/tt, schematic) gave an LSB of 53.7 ps, against 47.7 ps before, and put the first threshold at 37.5 ps, about 0.7 LSB, against 45 ps before.

## Cause
The taps gained 1 fF each, which lengthened every buffer. The sample clocks gained 9 fF of wire each and a ninth flop, so the sample edge came about 13 ps later relative to the start of the line, and every threshold moved down by that much.

## Fix
The sample drivers went from three to four times minimum (3.36/1.68 um), which won back about 5 ps, and the start inverter's pfet went from 0.84 to 0.64 um, which delays the rising start by about 12 ps. Short typical sweeps with 5 ps steps near the first threshold put it at 42.5 ps with the larger drivers alone and at 55 ps with both changes. A start pfet of 0.42 um moved it to 75 ps and one of 0.55 um to 61 ps. The full typical sweep then gave an LSB of 53.1 ps and a first threshold of 51.2 ps, 0.97 LSB.
