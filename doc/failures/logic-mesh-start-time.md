# Slow 2x2 start with the links held until locked

## Seen

Once a node kept its links off until locked, the slowest of the model's 2x2 starts (`zebrel-model
mesh2`, model, on tests/cases/model/tables_{tt,ss,ff}.txt) took 11143, 11141 and 11090 reference
cycles of the 12000 that the scenario allows (500 starts each, build/runs/mesh2-committed), and
11033, 11276 and 11110 cycles in 100 starts of the logic with the placement fixes
(build/runs/rows-after).

## Cause

A trace of the model's start was made for this analysis with a small program on the model library,
outside the project (build/runs/start-trace). It followed each node's sequencer state in STATUS,
its link_en, locked and coarse code through the mesh2 start. The slowest of 100 starts at ss (seed
58, 11276 cycles) went as follows:

| Cycles | What happened |
|---|---|
| 0 to 4911 | every node searched its band and counted its fine span and coarse step, in parallel |
| 4911 to 7003 | (0,0) pulled in, first locked, measured its coarse step in closed loop and locked |
| 7006 to 8916 | (0,1) and (1,0) pulled in on (0,0)'s link, measured their steps and locked |
| 8857 to 10763 | (1,1) pulled in on their links, measured its step and locked |
| 10763 to 11276 | mesh_locked held for 256 cycles, the bidirectional set, and the 256-cycle hold that the scenario counts |

Each level of the chain cost about 1900 cycles: about 300 to pull in and hold a lock window, then
the closed-loop coarse step (256 + 1024 + 256 cycles) and a fresh lock window. The followers could
not start theirs until the node before them had locked, because link_en waited for locked, so the
2x2 paid three levels in series.

## Attempts

| Attempt | Slowest start (model) | Result |
|---|---|---|
| settling of the coarse step 256 cycles instead of 1024 | 8774 at tt, 100 starts | drift_excursion_ps at ff 50.73, over the band change limit of 50 (47.26 with 1024); build/runs/start-settle8 |
| settling of 512 cycles | not run | drift_excursion_ps at ff 48.27, less margin than with 1024; build/runs/start-settle9 |
| link_en at the loop's first lock, before the coarse step | 9299 at ss, 500 starts | kept, see below |

A shorter settling shortens every level but leaves the measurement less settled, and the band
change under drift at ff, already the tightest figure of the drift scenario, pays for it, so the
1024 cycles stay.

## Fix

A node now raises link_en at its loop's first lock in a start, when zebrel_fb's lock detector
first judges the loop locked, instead of at locked. After a cold start that comes before the
closed-loop coarse step, so the followers pull in and measure their own steps while the node
measures its one, and the 2x2 pays about 300 cycles a level instead of 1900. The rest of the
link rules stand: link_en is low from reset, restart and disable until then, and a loss of lock
leaves it high.

The node's clock on the link then carries its own coarse step out and back, which a follower that
is averaging x for its own step follows. A phase excursion that the filter removes changes a
256-cycle average of x only by the phase it leaves over the window, so the hazard is small, and
it was measured: a trace run drifted node (1,1) of the locked 2x2 through a band change, 20 seeds
a corner, once with the links at locked and once at the first lock (build/runs/start-overlap,
model). The band change's excursion over the error before it had means of 0.96 and -0.85 ps at tt,
20.61 and 21.70 ps at ss, and 10.28 and 8.76 ps at ff, so the steps that the followers measured
are no worse.

## Results

All figures are from the model with the committed tables, 500 starts from seed 1 at N = 12
(build/runs/mesh2-overlap):

| Corner | Good starts | Good restarts | Slowest start | Slowest return | Slowest return of (0,0) | CPU |
|---|---|---|---|---|---|---|
| tt | 500 | 500 | 8010 | 7351 | 7338 | 109.4 s |
| ss | 500 | 500 | 9299 | 7571 | 7353 | 111.4 s |
| ff | 500 | 500 | 7960 | 7342 | 7337 | 111.8 s |

Before the change the slowest starts were 11143, 11141 and 11090 cycles and the slowest returns
7483, 7486 and 7461 (build/runs/mesh2-committed). The two slowest starts at ss (seeds 158 and 287,
9277 and 9299 cycles) are those in which (1,1) did not hold a lock window on both of its channels
until (0,1) had finished its own coarse step. mesh_restart_neighbour_lol stays at 371 of 500 at every
corner. The stopped scenario still reads stopped_lol = 1 and stopped_feeds_zero = 1 at tt, ss and
ff, the drift scenario is unchanged (one node), and the 4x4 at tt (`zebrel-model mesh4`, 8 seeds)
locked in 174.12 us (build/runs/mesh2-overlap) against 362.20 us with the links held until locked
(build/runs/mesh4-before, the same logic without this change), with a neighbour error of 80.04 ps
against 84.39 ps.

The logic bench checks in reference_restart and live_and_restarting that a cold restart drops
link_en within 4 cycles, raises it in the run state after a lock window within the lock threshold,
and raises locked at least the coarse step's 1536 cycles later. tb_reset checks that link_en rises
before locked in a cold start; on the logic before the change it read link_en 1678 cycles after
the detector became valid, after locked, and failed.
