# Halving stage flipped twice at fast and hot

## Seen
The divider bench at the crossing of fast process, 1.71 V and 125 C gave clk_half at the divider output rate instead of half of it. It failed for every N at a 250 MHz input and for N = 15 at 600 MHz, where the output phases last 10 to 36 ns. The divider itself still divided correctly.

## Cause
The TSPC halving stage holds its latch, precharge and output nodes dynamically for a whole clock phase. At the fast and hot crossing, the off devices' leakage moved a held node across the next stage's threshold within one phase, so the stage toggled a second time.

## Fix
Weak keepers (0.42/1.0 um) now hold the precharge node and the latch node while the clock is high, and the output state while it is low. The keepers on the precharge and latch nodes return through the clock nfet, so they draw no current in the precharge phase. After the change the same crossing divided N = 9 and N = 15 at 250 MHz and N = 9 at 150 MHz, with clk_half at 2N.
