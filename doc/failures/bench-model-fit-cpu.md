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
started from the held run's state (see "Operating point of the fit's oscillator runs costs
more than their transient"), and each window started after the supply settles (see "Band ends of
the fit read the supply's settling after the ring starts"). The band ends two codes from the target
band were dropped, since the loop bench reads the next band up and the model's band search and band
changes interpolate the others. At tt the fit took 218.5 s (`make model-cases`, build/model-fit/tt):
53.5 s for 18 band ends, 80.8 s for 21 runs near the target, 53.6 s for the detector runs, 28.1 s
for the clocks and 1.7 s for the held run. The detector and clocks decks did not change, so their
CPU, 122.5 s before and 81.7 s here, moves by a third with the load of the machine. At ss and ff the
fit took 224.8 s and 379 s (build/exp/fit_ff), where every operating point of the divider is harder.

## Kept from before
`make model-fit-check CORNER=tt` measured every coarse code once, with the oscillator deck as it was
before it carried the divider (build/model-fit/check-tt). The sparse codes interpolated every band
end within 0.18 of the local coarse step, with the worst at coarse 10, where the five-code step
pattern peaks. That check has not been repeated since.
