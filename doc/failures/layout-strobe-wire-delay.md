# The drawn wires slowed the strobe

## Seen
The decision time of the arbiter (later input edge to bb, bench arbiter_cell of signoff/arbiter.toml) read 1.74 ns on the schematic at tt, and 2.47 ns at tt, 3.33 ns at ss and 1.82 ns at ff on the first extracted arbiter. The model bench at tt then stopped in its detector fit with "detector_first comparison 16: an output changed after an input fell", because the fit's first run holds the inputs high for 2.3 ns after the later edge at tt.

## Cause
A probe of the inner nodes at tt put the difference in the strobe path. The three 1 um long delay stages took 0.72, 0.45 and 0.59 ns instead of 0.57, 0.36 and 0.40 ns, because each delay node carries 1.7 to 2.4 fF of wire beside its gate load. strobe_n and strobe each run across both flops and carry 9 and 8 fF of wire, so the two minimum strobe drivers took 0.20 and 0.17 ns instead of 0.09 and 0.06 ns. The latch itself resolved 0.23 ns after the later edge, against 0.12 ns on the schematic, well before the strobe.

## Fix
The delay stages are 0.7 um long instead of 1 um, and both strobe drivers are twice as wide (1.68/0.84 um). On the redrawn and extracted arbiter at tt the strobe comes 1.52 ns after the later edge, as the plan intends, and bb 1.67 ns after it. The bench reads 1.67 to 1.73 ns at tt, 2.23 to 2.32 ns at ss and 1.24 to 1.28 ns at ff. The schematic alone, without the wires, now strobes earlier than the drawn block.
