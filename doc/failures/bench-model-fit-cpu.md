# Model fit over its CPU budget

## Seen
The model fit took 470 to 570 s of CPU a corner in the CI runs, and the loop and model benches
fitted each corner once each. A run cache that shared ngspice runs between benches was removed,
because benches share no results. At tt with the sign-off header the fit of revision 7d73bb2
took 454 s (build/baseline/fit_before): 109 s for the band ends, 225 s for the runs near 600 MHz,
82 s for the four detector runs and 41 s for the clocks run.

## Cause
The two oscillator runs chained every point in one transient with all 126 DCO units apart, 521 of
the deck's devices, and the divider and retime on the tree, which doubled the cost of a simulated
nanosecond. The single fine codes near the target each take a whole clk_fb cycle.

## Fix
Each oscillator point is its own run from the held ring on the DCO-point deck, with the units that
hold one level merged (see "Merged DCO units lose their multiplier in some decks"), the divider
started from the held run's state (see "Operating point of the fit's oscillator runs costs more
than their transient"), each window started after the supply settles (see "Band ends of the fit
read the supply's settling after the ring starts"), and every code of the target band over a whole
clk_fb cycle (see "Fine shape of the fit read within the divider's pattern").

CPU seconds swell with the load of the machine, and the detector and clocks decks, which did not
change, took 81.7 to 146.7 s in the runs below, so each figure comes with theirs.

| Run, tt | Oscillator runs (s) | Detector and clocks (s) | Fit (s) |
|---|---|---|---|
| before, build/baseline/fit_before | 333.6 (2 runs) | 122.5 | 454.4 |
| before, build/exp/fair_before, beside the next, one ngspice each | 369.2 (2 runs) | 106.4 | 473.7 |
| after, build/exp/fair_after | 255.7 (42 runs) | 146.7 | 403.6 |
| after, `make model-cases` (build/model-fit/tt) | 200.4 (42 runs) | 91.3 | 292.8 |
| after with three-cycle sweeps and no bands two codes out, `make model-cases` earlier | 136.0 (40 runs) | 81.7 | 218.5 |

The oscillator runs cost about 0.6 to 0.7 of the two chained runs at a like load, and the whole fit
at a light load about 240 s. At ss and ff the fit took 224.8 s and 376 s with three-cycle sweeps,
where every operating point of the divider is harder.

## Kept from before
`make model-fit-check CORNER=tt` measured every coarse code once, with the oscillator deck as it was
before it carried the divider (build/model-fit/check-tt). The sparse codes interpolated every band
end within 0.18 of the local coarse step, with the worst at coarse 10, where the five-code step
pattern peaks. That check has not been repeated since.
