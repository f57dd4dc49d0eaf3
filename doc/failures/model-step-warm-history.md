# Step response disturbed by the cold start before the warm restart

The model's warm-start step response first moved 3.2 ns away from the 300 ps start error after
one pair, and solving the reference phase for the first-pair error did not converge.

Cause: with the register reset values the node starts a cold band search at reset release, so
the DCO ran at coarse 32 (about 715 MHz) until the warm restart's codes reached the clk_fb
domain, in the middle of the first pairs that the filter acted on. The transistor run has its
preset codes from time zero, so the two runs did not start alike. The phase relation after the
restart also depended on the reference phase through the synchronisers, so the first-pair error
jumped between iterations.

Fix: the node first runs warm in unidirectional mode with all weight on channel W, which has no
input in a single node, so the stopped channel feeds zero and x holds the warm code for 64
cycles. The warm restart in reference mode then reloads the same codes and starts the filter.
The first counted pair is found by changing one comparison at a time and seeing whether the
codes move, and the reference edge of that pair alone is moved to give the wanted error, before
any comparison reaches the filter. The run now gives exactly 300 ps on the first pair, with the
same DCO path up to it.
