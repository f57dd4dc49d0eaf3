# Halving stage stalled by its own keepers

## Seen
After the keepers were added, the divider bench failed at ss, 1.71 V and -40 C, where clk_half never toggled at a 600 MHz input with N = 9, and at ff, 1.89 V and -40 C, where it toggled once at a 250 MHz input with N = 9 and then stopped.

## Cause
The keeper on the latch node shared its return node with the keeper on the precharge node. While the clock was low, the two formed a path from the precharge node through the latch node to ground, so the precharge node sat at 1.45 V instead of 1.71 V. At the next rising edge the keeper on the precharge node, gated by the old state, finished pulling it low before the state could change, and the stage held.

## Fix
The latch-node keeper now has its own clock nfet, and both keepers on those nodes have 4 um lengths, so they lose the race at the edge. The stage then halved at 5, 20 and 200 MHz in all five cases, and at 20 MHz its power fell from 7 to 19 uW to about 3 uW. The two failing bench cases passed.
