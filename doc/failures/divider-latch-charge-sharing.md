# Charge sharing in the TSPC latches

## Seen
With the clock switch rewired, the typical run at 600 MHz and N = 12 divided by 8 instead of 12, and the halving stage toggled twice in each output period. Probing showed the latch node of the halving stage rising to 0.7 V while its clock was high, and the same node in the count flops sitting at 0.4 V.

## Cause
In every positive-edge latch the clock pfet sat next to the supply, with the data pfets between it and the latch node. While the clock was high, the data pfets turned on and shared the charge of the precharged midpoint onto the latch node, which half opened the next stage. The output stages had the matching fault, with the clock nfet at the bottom of the stack, and the half-cycle flop's output stage shared charge onto its held output.

## Fix
The clock device now sits next to the latch or output node in every stack, so it isolates that node while the latch holds. The next typical run divided by 12 and gave a 50% logic clock, and every N from 9 to 15 divided at 600 MHz and 1.8 GHz.
