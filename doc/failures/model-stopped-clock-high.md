# A neighbour clock stopped high is not seen as stopped

In the model's stopped-clock scenario (typed tt table, seed 1, `zebrel-model stopped`) node
(0,1) of a locked 2x2 stops. Node (1,1) raises lol within 10 cycles in both cases. With clk_fb
stopped low, its stopped channel feeds zero and channel W keeps it within 2 ps of node (1,0). With
clk_fb stopped high, channel W moves to about -1.9 ns, far outside the TDC range.

Cause: with input b held high, every rising edge of input a is a rising edge of a AND b, so the
detector strobes once a cycle with a saturated count and b leading, and its toggle keeps
flipping. The logic sees a live channel at +15 rather than a stopped one, and feeds it to the
filter, which pulls the node away from its other neighbour.

Fix: none in the model, which shows the detector and the logic as they are. The toggle test of a
stopped channel (design review S4) covers a clock that stops low only, so the case stays a listed
miss until the detector or the logic also catches a clock stopped high.
