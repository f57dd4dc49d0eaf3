# Logic clock low phase short of 40% at N = 15

## Seen
The first full divider bench at tt (600 MHz input) gave a 9.94 ns low phase against a 15.06 ns high phase at N = 15, so the shortest phase was 39.76% of the period. Every other N was at 42.6% or more.

## Cause
The divider output is high for 9 and low for 6 input cycles at N = 15, which is exactly 40%. The retime flop's output rose one stage sooner than it fell, because a rising output needed only the stage-three clock nfet, while a falling one waited for the precharged node to discharge. The low phase lost that difference of about 60 ps.

## Fix
The retime flop now samples the inverted divider output and drives the logic clock through two inverters. Its faster transition is then the falling one, so the difference lengthens the low phase instead.
