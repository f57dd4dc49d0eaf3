# A restarted node raises lol on its downstream neighbour

In the model's 2x2 scenario (typed tt table, seeds 1 to 500, `zebrel-model mesh2`) every seed
reached bidirectional lock from the two-step start with no lol. After the restart of one node
chosen by the seed, 371 of the 500 seeds raised lol on another node: a restart of (0,0) raised
it on (0,1) or (1,0), a restart of (0,1) or (1,0) on (1,1). Only restarts of (1,1), which no
node follows in the unidirectional set, came back to bidirectional lock without lol. The scenario
counted each of these as a miss, so it read 129 good starts of 500.

Cause: the restart loads coarse 32 and mid-scale fine for the band search, so the restarted
node's clk_fb leaves the mesh frequency at once. A node that takes it with a non-zero weight
sees its channel saturate for more than 8 cycles after its own locked has risen, and raises lol.
That is the flag doing its job: the node has lost lock, and the design review's stopped-input
case (S4) asks for exactly this flag when a weighted input stops or runs away.

Fix: the scenario judged the restart by the wrong rule. The specification's row asks for no lol
during the two-step start, and the restart case (S3) asks that the mesh returns to bidirectional
lock. The restart phase now fails on a lol or cal_fail of the restarted node itself, or on no
return to bidirectional lock within the budget, and counts a lol on another node in the figure
mesh_restart_neighbour_lol. With that rule the first 40 seeds on the typed tt table all returned
to bidirectional lock, 34 of them with a lol on a downstream neighbour.
