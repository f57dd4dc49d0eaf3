# Divider modulus windows of the model fit too short

## Seen
The first clocks run of the model fit (tt, 600 MHz) stepped N from 9 to 15 with 2.5 N + 4 DCO
cycles for each modulus and failed at N = 11 with no whole clk_fb cycle after settling.

## Cause
The divider takes a new modulus only when its running cycle ends, which can take up to the old
N cycles. Skipping N + 2 cycles and then waiting for a rising clk_fb left too little of the window
for a whole cycle of the new modulus.

## Fix
Each modulus now holds for 3 N + 2 cycles, and the fit skips the old N + 2 cycles before it reads
the whole clk_fb cycles that follow. Every whole cycle in that part must show the same high and
low counts and add up to N.
