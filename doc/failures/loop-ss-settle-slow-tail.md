# Settling run at ss still settling in its window

The default mode of the loop bench at ss (`bench/local ss bench/loop/run`, run build/loop-final/ss)
read settle_locked = 0 and so locked = 0, although the transistor step run passed its lock entry,
count and sign checks. The settling run, with every analog block but the decap as a stand-in fitted
at ss, had every pair of its window within 100 ps (worst -47.8 ps) and the logic's own locked flag
rose at 1.62 us, but the settling test failed: a block spread of 28.6 ps (bound 20 ps), a drift of
32.0 ps (bound 25 ps) and a slope of 21.3 ps/us over the last 1.5 us.

The error a - b crossed zero at 0.57 us, undershot to -97.9 ps at 1.0 us and then lay between -98
and -75 ps until about 1.6 us. It came back to zero only at 2.34 us, inside the window that starts
at 2.0 us. The first TDC threshold of the ss tables is 88 ps where b is later, so through most of
that tail the detector read a count of 0 or 1 and the error returned at about the integrator's rate,
as in the model's band change at ss (see the note "Band change excursion at ss").

The stand-in loop pulls in faster than the transistor loop and the model. Over the first 40 pairs
the transistor step run at ss reached -46.1 ps and the model -51.1 ps, while the settling run
reached -83.3 ps. The same holds at tt, where the settling runs with and without the transistor
detector (build/loop-final/tt and build/loop-default/tt-2) both reached -35 to -53 ps by pair 39
after an undershoot to -66 to -69 ps, against -40.6 ps at pair 39 (worst of the last 10 pairs
-49.2 ps) for the transistor step run. The difference
therefore comes from the stand-in oscillator, divider or retime and not from the detector stand-in.
One reading of the transient, not checked by a run: the transistor loop starts with a small
frequency offset from the presets (its error rises by about 10 ps over the first two pairs), which
the stand-in oscillator, set to the preset frequency exactly, lacks.

The logic of this run had register 11 at its reset value, a gain scale of 1.0, which at ss gives
about 0.7 of the gain that a node's own cold start would set (see the note "Loop bench warm start
at a gain scale of 1.0").

Not fixed here. The transistor loop at ss was not run for 3.5 us in this state of the design, so it is
not known whether it settles within the window.

With register 11 at the word of the node's own cold start (gain scale 1.375 at ss, run
build/loop-gain/ss), the settling run settled in its window: block spread 4.2 ps, drift -2.1 ps,
limit cycle 27.4 ps, locked = 1.
