# Divider count latch held by a miswired clock switch

## Seen
The first typical run of the divider at 600 MHz with N = 12 gave no output edges. The first cell's count flop held q1 high, and only a short dip appeared at each rising input edge.

## Cause
The clock pfet of the count latch had its gate on vss instead of fin. The latch node then charged again while the clock was high, so the flop never held a low state.

## Fix
The gate was moved to fin. The same run then divided by 8, and the remaining fault is described in the note on latch charge sharing.
