# Second closed-loop probe clamps x at fast and hot

## Seen

With tables fitted at the fast-hot crossing (ff, 1.71 V, 125 C; build/crossings-model/ff_hot,
revision d0fef90), `zebrel-model mesh2` read 498 good starts of 500, the row's limit. Seeds 314 and
479 each ended with lol at node (1,1) during the start. The logic of revision 82cecae, before the
second probe, reads both seeds good on the same tables (model).

## Cause

Node (1,0) locked in band 25 at fine 32 to 37 and probed the pair above first, measuring 28.8
codes. Its room check then allowed the probe of the pair below, which it makes with that step and
two codes to spare. The pair below needs 33.9 codes at that corner, so x ran to 63 and clamped.
The node's clk_fb then slipped by about 75 ps a cycle while its links were already on (they rise
at the first lock), and its follower saturated and raised lol within 20 cycles.

## Fix

Not built. The room check assumes neighbouring coarse steps within two codes, and at ff_hot they
differ by five. A probe that steps back as soon as x clamps, or a measurement of the far pair
that does not move the loop across it (a coarse dither at a small duty), would keep the slip
short. The case is listed under crossings_shortest_benches in signoff/pending.
