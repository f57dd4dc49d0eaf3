# Decap devices wider than the kit's models

## Seen
The first 300 pF core decap was written as six nfets of 2520 x 2.5 um, and the damped oscillator
decap as four of 1250 x 2.5 um. Every DCO-point run then stopped before its operating point with
"could not find a valid modelname" on the decap's first device (build/supply/explore/push, tt).

## Cause
The kit's nfet_01v8 models are binned by width, and the widest bin ends at 1000 um, so no model
takes a single device wider than that.

## Fix
Both decaps use the old 840 x 2.5 um device with a multiplier: three lines of m=6 for the core's
300 pF, and two lines of m=3, each behind its own poly resistor, for the oscillator's 100 pF.
