# Detector sweep stopped at a source corner

## Seen
The first typical sweep after the toggle and the wire capacitors were added (bench/detector/tt, schematic) stopped at 60.45 ns with "Timestep too small", timestep 1.25e-23 s, on the branch of the b source. The time was exactly a corner of b's PWL source, where the cycle's edge begins. The same deck failed at the same time with gear integration, with a 2 ps output step and with rshunt. Moving that one corner by 70 fs let it run.

## Cause
The simulator stepped to within two rounding units of the breakpoint and then could not take the remaining step, which is below its minimum. It depends on the step history of the whole circuit, so the earlier netlist ran the same source without trouble.

## Fix
b is now a behavioural source, `pwl(time, ...)`, which sets no breakpoints, in the sweep and in the switching-point decks. The crossing times at the mux pins are measured from the waveform, so the figures do not rely on the source's corners being hit.
