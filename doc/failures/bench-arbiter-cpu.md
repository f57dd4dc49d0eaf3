# Arbiter offset bench over its CPU aim

## Seen
The aim for the arbiter bench was a few CPU seconds a sample, because the sign-off run makes 90
samples (30 at each of tt, ss and ff) and the planted layout fault may run them again. The bench
as committed took these, with three samples running at once (build/arbiter-runs):

| Corner | CPU a sample (s) | Mean (s) | 30 samples (s) |
|---|---|---|---|
| tt | 23.2 to 44.9 | 31.7 | 952 |
| ss | 30.2 to 59.7 | 45.4 | 1363 |
| ff | 26.1 to 55.6 | 38.3 | 1150 |

The 90 samples took 3466 s, 58 minutes of CPU.

## Cause
Each run is one transient of 8.4 ns at tt, 11.0 ns at ss and 6.9 ns at ff over the two muxes, the
whole detector and the bench loads, about 460 kit transistors and 2075 equations. The 20 ps largest
step that the switching point needs (note "Arbiter switching point moved with the time step") sets
almost every time point. A run of 7.6 ns at tt with the deck's earlier waits had 395 points, all
but 14 of them 20 ps apart, with about 3.8 iterations a point, and its transient took 1.8 s. A
search needs about log2 of the spread over the bracket, and the four searches (two modes, two
histories) took 14 to 25 runs a sample. The modes need two full searches, because the mux legs that
they use mismatch apart, and the second history needs two runs or more to confirm its bracket.

## Tried
| Change | Effect |
|---|---|
| alter the skew, history and select sources in place of alterparam and reset | about 0.3 s of parsing saved a run, kept |
| waits of the deck scaled to 0.75 at tt and 0.6 at ff | about 20% of the simulated time saved at those corners, kept |
| 0.4 ps final bracket in place of 0.2 ps | 15 runs in place of 21 on tt sample 1, kept |
| vntol=1e-5 abstol=1e-10 chgtol=1e-13 reltol=2e-3 | about 12% faster at tt, none at ff, not kept |
| bypass=1 | within the spread of repeated runs, not kept |
| 30 to 100 ps largest step, fine steps only around the race, trtol=1 with a 100 ps step | wrong or as slow, see the time step note |

## Left open
The bench stays over its aim by about ten times. A 0.8 ps bracket would save about one run a search
and be no coarser than the step's error in neighbour mode at ff. The planted layout fault, which
reruns the offset rows on this bench, could be judged at fewer corners or samples.
