# Repeated time in a wrdata file

## Seen
A detector run of the model fit (tt) wrote two rows with the time 2.110480000000e-07 s into
waves.txt, and the bench library's column reader stopped on a time that does not increase.

## Cause
ngspice took a step below 1e-19 s after a breakpoint. With `numdgt=12` wrdata prints 13
significant digits, which cannot tell such times apart at 211 ns.

## Fix
The fit's decks set `numdgt=16`. The rows of that run then carry distinct times. The loop deck in
bench/loop/loop.spice still sets `numdgt=12`, and the detector and divider decks set 9.
