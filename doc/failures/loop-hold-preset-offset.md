# Hold run measures the preset's frequency error

The hold run of the loop bench starts zebrel_core in lock: the reference is placed so that the
first counted pair reads about 0 ps, and the codes and integrator fraction are those of the model
fit (band 22, fine 38.735 at tt). At tt (run build/loop-split/tt, schematic) the first counted
pair read -2.8 ps at 117.4 ns. The error then rose by about 3 ps a cycle to +56 ps at 0.42 us and
fell back only to +33 ps by 0.8 us. The window from 0.2 to 0.8 us reads a static phase error of
41.7 ps, a spread of 13.0 ps and a drift of -4.8 ps, so the lock judgement reads locked = 1.

Cause, read from the transient: at the preset the DCO in the loop ran about 3 ps a cycle slow
(150 ppm, about 0.2 fine codes). The fit measures the oscillator alone, with fine points 8 codes
apart, on its own supply, so a residual of this size is expected (the pushing alone is about
0.4 GHz/V). Within the first TDC threshold (48 ps at tt) the detector reads +1 whatever the error,
so the integrator removes the offset at only 2^-7 code a cycle, and the window holds the slow
wander of that correction rather than the loop's static error. This is the same mechanism as the
slow tail of the whole run at tt.

Not fixed here, because the hold run starts from the codes and fraction as fitted. A preset
placed within about 0.05 fine codes of the loop's own lock point (measured in the loop deck, or
from a finer fine sweep around the fitted code) or a later window would let the hold run measure
the static error itself.
