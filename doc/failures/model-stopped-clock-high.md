# A neighbour clock stopped high is not seen as stopped

In the model's stopped-clock scenario (typed tt table, seed 1, `zebrel-model stopped`) node
(0,1) of a locked 2x2 stops. Node (1,1) raises lol within 10 cycles in both cases. With clk_fb
stopped low, its stopped channel feeds zero and channel W keeps it within 2 ps of node (1,0). With
clk_fb stopped high, channel W moved to about -1.8 ns, far outside the TDC range.

Cause: with input b held high, every rising edge of input a is a rising edge of a AND b, so the
detector strobes once a cycle with a saturated count and b leading. The toggle flipped at every
strobe, so it kept flipping. The logic saw a live channel at +15 rather than a stopped one, and
fed it to the filter, which pulled the node away from its other neighbour.

Fix: the detector's toggle now flips at every rising edge of input b instead of at every
comparison, and the model follows it. The toggle changes detector_valid_s after each rising edge
of b, while bb and the count still change detector_valid_s after the strobe. A b input held at
either level stops the toggle, and the capture flags the channel stopped at its second capture,
before the first saturated result reaches the combiner. With the fitted tables of tt, ss and ff
(tests/cases/model/tables_*.txt, seed 1) both cases now raise lol 10 cycles after the stop and
keep the fine code within 1 code, with channel W at 1.57, 0.34 and 0.05 ps on average, and the
typed tt table gives 1.61 ps. Before the fix the stopped-high case read -2108, -2791 and
-1564 ps at tt, ss and ff. The engine test "ToggleStopsWithAStoppedNeighbour" stops a neighbour
with clk_fb high and low and checks that the toggle holds while a b held high still strobes.
