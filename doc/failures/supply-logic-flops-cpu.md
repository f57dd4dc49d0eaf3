# Logic flops doubled the settling run's CPU

## Seen
The first logic loads held three groups of kit flops on each clock edge (holding, toggling from
reset, toggling from set), so that every edge drew the same charge in every cycle: about 300
devices. The loop bench at tt then took 2320 s of CPU against 1597 s in the sign-off run of
revision fdbd1f6, the settling run 1060 s against 487 s. Its first 0.5 us, run alone, took 166 s
without the flops, 227 s with the holding groups alone and 344 s with all of them, at the same
25550 time points (build/supply/cost).

## Cause
The settling run has few transistors of its own, so every kit device adds its evaluation at every
time point, and the toggling flops add iterations at each edge.

## Fix
One toggling group on each clock edge, about 190 devices. A toggling flop's output rises on one
edge and its inverter's on the next, so the charge of one edge differs by 2 to 4% between cycles in
a run of the loads alone. The 0.5 us run took 279 s, and the whole bench 2230 s at tt. The runs of
build/supply/cost shared the machine with other work, so these CPU times move by tens of percent
(the unchanged model fit took 263 s in one loop run at tt and 400 s in the next).
