# First transistor loop started off frequency

The first closed loop at tt with every block on transistors (run build/loop-try2, 3.5 us, 30 ps
step) locked, but its detector error first grew from the 300 ps start to 730 ps at 0.4 us, held
the TDC in saturation, and came inside 100 ps only at 1.1 us.

Cause: the fit ran its DCO points with a 10 ps step and without zebrel_decap, and the loop runs
with a 30 ps step. The same DCO point (coarse 22, fine 32) reads 599.19 MHz at 10 ps and
598.05 MHz at 30 ps, so the preset fine code was about 2.5 codes short and the loop first had to
pull in a 1.1 MHz offset.

Fix: the fit now uses the loop's time step, its solver options and the decap, so the preset code
is the one that gives 600 MHz in the loop deck itself.
