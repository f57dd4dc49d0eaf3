# Dummies beside the latch nodes were kept by LVS

## Seen
With the latch drawn as two identical strips (latch_a, a stack, vss, b stack, latch_b) side by side, LVS reported 43 nfets in the layout against 41 in the schematic, two extra on each latch node.

## Cause
Those strips end on latch_a and latch_b. A dummy gate at such an end, tied to vss with a contacted diffusion beyond it, is a device from a latch node to itself with its gate on vss. LVS drops a dummy only when it is shorted, so it kept both.

## Fix
The latch is now drawn as three strips, vss to latch_a, then latch_b to vss to latch_a, then latch_b to vss, which still interdigitates a, b, a, b and is the mirror image of itself with a and b swapped. Every outer strip end is vss, so each end dummy has its gate, source and drain on the rail, and LVS matched.
