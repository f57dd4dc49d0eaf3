# Model step response reloaded its codes after the filter had started

## Seen
At ff the model's step response (tables, presets, first-pair error and register 11 of the sign-off
run, spec/loop/ff) fell by 21 and 17 ps in pairs 5 to 7, where the transistor step run fell by 47
and 40 ps, and its error never caught up (model_error_pct 24.0%). Reading x, the integrator and the
combined error out of the Verilated logic showed why. The filter took channel N's error with x at
32.18 (the preset is 32.10) from the clk_fb edge after the warm restart was written, x rose to 34.56
over three cycles, and then the load of the restart arrived and set x and the integrator back to
32.10. The fine code fell to 32 for one whole cycle, and the 0.29 code that the integrator had
gained was lost.

## Cause
The scenario held the node in unidirectional mode with all weight on the idle channel W and then
wrote the warm restart in reference mode. That write changes the weights and asserts restart on the
same ref_clk edge. The sequencer reaches OFF, which holds the apply, only on the next edge, and on
that edge the apply source sees the new weights with run still high and sends them without the
load. The load follows one handshake later, three to five cycles on. The transistor loop starts
from reset with one apply that carries the load and the configuration together, so it never saw
this. The same hazard hit the first warm restart of the hold, whose load met an error registered
with the cold start's weights (x rose by 0.08 code during the hold).

## Fix
The step scenario now changes no configuration field in a restart. It writes the warm start in
unidirectional mode twice, so that the second load meets the stopped channel's zero and leaves x at
the preset, holds 64 cycles, and then writes reference mode without a restart. That write changes
only the weights, which reach clk_fb in one apply with x still at the preset, as the first apply of
the transistor loop does. The logic test StepCodesCarryTheFirstErrors checks that every two cycles
of the first pairs carry at least the preset plus the proportional step of the smallest error that
reaches them. It fails with the old sequence at tt (the two cycles from pair 5) and ss (from pairs 6 and 7).

The hazard lay in the logic, for any restart that also changes the mode, weights or gains. The
sequencer now holds the apply while restart is asserted (failure note "New settings sent ahead of a
restart's load").

## Result
model_error_pct of the model built with this fix, against the transistor step runs (schematic) of
the sign-off run and of build/loop-gain and build/loop-final, each with its own tables:

| Transistor run | tt | ss | ff |
|---|---|---|---|
| sign-off run, model before the fix | 13.2 | 7.6 | 24.0 |
| sign-off run, model with the fix | 22.4 | 21.4 | 4.4 |
| build/loop-gain, before | 13.2 | 11.1 | 14.2 |
| build/loop-gain, with the fix | 22.4 | 19.2 | 20.3 |
| build/loop-final, before | 10.6 | 6.2 | 24.4 |
| build/loop-final, with the fix | 22.4 | 15.9 | 8.1 |

tt and ss got worse because the reload had hidden a second error, in the tables: at the preset the
DCO in the loop runs 130 to 280 ppm slower than the tables say (see "DCO points of the model fit
miss the divider's load"). With the DCO points measured as the loop sees them the fix gives 12.7,
9.4 and 14.6% (sign-off run), 12.7, 10.0 and 6.8% (build/loop-gain) and 16.4, 7.1 and 11.0%
(build/loop-final), against 29.3, 24.7 and 28.9%, 29.3, 22.2 and 29.4%, and 30.0, 13.2 and 30.1%
for the model before the fix with the same points.
