# Detector fit too fast at a crossing

## Seen

`bench/local --name ff_hot --temp 125 --vdd 1.71 ff bench/model/fit` stopped with "detector_first
comparison 16: an output changed after an input fell, so the inputs fell too early here".

## Cause

The fit's first detector run takes a guess of the comparison timing for the process, and ff's
guess (1.8 ns of hold) is shorter than the 1.80 ns the detector needs to settle when hot at 1.71 V.

## Fix

The guess is now taken by corner name, so each locked corner keeps its own and every other corner,
such as a crossing, takes the slow corner's (d0fef90). The fit at ff_hot then ran through. The
sign-off corners are named as their process, so their runs are unchanged.
