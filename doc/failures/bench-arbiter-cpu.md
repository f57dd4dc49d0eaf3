# Arbiter offset bench over its CPU aim

## Seen
The aim for the arbiter bench is about 5 minutes of CPU for the 90 samples of the sign-off run (30
at each of tt, ss and ff), because the planted layout fault may run them again. The search bench,
which ran 14 to 25 transients a sample over the whole detector, took these with three samples
running at once (build/arbiter-runs):

| Corner | CPU a sample (s) | Mean (s) | 30 samples (s) |
|---|---|---|---|
| tt | 23.2 to 44.9 | 31.7 | 952 |
| ss | 30.2 to 59.7 | 45.4 | 1363 |
| ff | 26.1 to 55.6 | 38.3 | 1150 |

The 90 samples took 3466 s, 58 minutes of CPU.

## Cause
The search ran every transient from the operating point over about 460 kit transistors, two
thirds of them in the TDC, at a 20 ps step (note "Arbiter switching point moved with the time
step"), and each mode needed a search after a late and after an early b.

## Fix
The bench now approximates the switching point inside one transient a mode, ten comparisons long,
and loads the mux outputs with the TDC's input gates in place of the TDC. The 90 samples took 707 s
with three running at once (build/arbfast/signoff), 7.9, 9.6 and 6.0 s a sample on average at tt,
ss and ff. An earlier version of the deck, with twelve comparisons, took 30.8 s for tt sample 1
with the whole TDC and 7.0 s with its input gates.

## Tried
| Change | Effect |
|---|---|
| TDC's input gates in place of the TDC | a quarter of the CPU, kept |
| two dither comparisons in place of four | a sixth less CPU, and the same reading in 178 of 180 trial dithers, kept |
| low time of 1.5 ns at tt (2 ns at ss) in place of 1.95 ns | the strobe fell only 0.1 ns before the next rising edges, not kept |
| low time of 0.9 ns at tt | switching point moved by 0.1 and 0.13 ps, the strobe falling during the race |
| a sine on a small capacitor, switched on over each race, with a 100 ps largest step elsewhere, to hold a 20 ps step in the race only | the truncation error missed the sine where it switched on, and steps of 100 ps fell in the race |
| a sine and a cosine whose frequency rose smoothly over the race, 40 ps largest step elsewhere | the same switching point within 0.02 ps at tt, but a quarter fewer Newton iterations only, not kept |
| the same with a 60 or 100 ps largest step elsewhere | switching point moved by 0.1 to 0.36 ps, and by 1.5 ps with a faster sine, not kept |

## Left open
The bench is about five times cheaper, not ten. A comparison cannot be much shorter than the
arbiter's own timing: bb follows the rising edges by 1.4 to 2.6 ns, the strobe falls 1.0 to 1.9 ns
after the falling edges, and the wait and the low time keep a quarter and about 0.6 ns to spare for
the extracted arbiter. Every point of a comparison is 20 ps apart, at about 3.4 Newton iterations a
point.
