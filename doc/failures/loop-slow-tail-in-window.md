# Transistor loop still settling in the measured window

The closed loop at tt (N = 12, 2.5 us from a 300 ps start error, every block on transistors,
run build/loop/tt-n12 of `make loop`, schematic) crossed zero at 0.38 us and undershot to -72 ps
at 0.6 us. It then sat near -50 ps and rose only slowly, reaching 0 at about 1.5 us. The measured
window, the last 1.5 us, holds that tail, so the settling test reads a block spread of 41.7 ps and
a drift of 48.6 ps, and the loop reads locked = 0. The same run measured from 1.5 us to 2.5 us reads
a spread of 6.2 ps, a drift of -6.5 ps, a static phase error of 0.5 ps and a limit cycle of 34.0 ps.
The logic's own locked flag rose at 1.58 us.

Likely cause, read from the transient and not yet checked in the model: within the TDC's first
threshold (45 ps at tt) the detector reads e = -1 whatever the error, so the loop's gain drops
there, and the frequency offset that the integrator stored during the pull-in bleeds off at only
2^-7 code a cycle.

Not fixed here. The run length and window are fixed for the loop bench, and the loop gains
belong to the logic. A later window, a longer run or a faster tail (gains or start error) would
each change that interface.
