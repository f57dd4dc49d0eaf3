# Followers left outside the pull-in range after a restart at ff

## Seen

The model bench at ff (`signoff sim signoff/zebrel.toml model --corner ff`, tables fitted by that
bench) read mesh_good_starts = 497 of 500, under the 498 that the specification asks for. Every
seed reached bidirectional lock from the two-step start. The restart of node (0,0) did not return
to bidirectional lock within 12000 cycles for seeds 234, 364 and 404. The same tables with the
logic of the last commit, run by `zebrel-model mesh2 --table TABLE` from a separate build, repeat
the three misses cycle for cycle. The ff table in tests/cases/model/ gives 498 with the logic that
was in the working tree then. Its misses, seeds 353 and 431, show the same signature (locked 1010,
no bidirectional set) but were not traced.

## Cause

Seed 234 was traced with the status of every node read each reference cycle and the detector
comparisons of node (1,0) logged.

1. The restart of (0,0) at cycle 5762 loads coarse 32, so its clk_fb leaves the mesh at once.
   locked of (0,0) falls, mesh_locked falls, and the three followers return to their
   unidirectional sets at cycle 5770, as the design intends. (0,1) and (1,0) raise lol 20 cycles
   after the restart, and (1,1) at cycle 5936.
2. The followers keep their filters and band tracking running with lol set. During the search
   their error slips too fast to move them far (fine 56 at most on coarse 12). The second
   measurement window of (0,0), at coarse 12 and fine 63, runs at 617.6 MHz for 1024 cycles. (0,1) and
   (1,0) follow it and band tracking moves both to coarse 13.
3. The third window of (0,0), at coarse 13 and fine 0, runs at 597.2 MHz, and (0,0) then locks at
   600.1 MHz at cycle 10789. (0,1) pulls in slowly and locks at cycle 14324. (1,0) stays on coarse
   13 between fine 46 and 52 (619 to 623 MHz) until the budget ends.
4. At 3.3% the comparison on channel N of (1,0) moves by about 650 ps a reference cycle, so it
   slips a whole cycle every 30 cycles. Its error is saturated in nearly every comparison and
   changes sign about every 15 cycles, so its mean is close to zero. The integrator and band
   tracking get no net pull, and the proportional term moves x by 3 codes at most.
5. locked of (1,0) needs |e| <= 3 on channel N for 64 cycles, which a slipping channel never
   gives. (1,1), which weighs (1,0), cannot lock either, so mesh_locked stays low and no node loads
   its bidirectional set.

Seeds 404 and 364 follow the same path. In seed 364 the followers did pull in through the slips,
and every node was locked at cycle 17823, but the 256 cycles of mesh_locked that the switch needs
ended after the budget (cycle 17925). The misses come and go with DCO points that differ by 0.03%,
because the distance at which a follower is left after the measurement windows decides whether
it pulls in within the budget.

The fault lies in the logic, not in the scenario or the model. The restart of one node is the
design review's case S3, which asks the mesh to come back to bidirectional lock. The model's
detector strobes on the AND of its inputs, as the NAND latch of the circuit does, so neither has
any frequency detection. No transistor run of this case was made.

## Fix tried

The filter was given a hold input that keeps the integrator (x still takes the proportional term)
and blocks band tracking. In zebrel_fb it was driven by lol together with a saturated or stopped
weighted channel, so that a follower keeps its last frequency while a neighbour runs away. Seeds
234 and 364 then passed. Seed 404 still missed, with (1,0) at the right frequency and its
comparison held at 5.2 ns, because the held integrator sat one saturated proportional step away
from the mesh frequency after a short lock to the 598.2 MHz measurement window. Releasing the hold
once the combined error kept its sign for 64 cycles passed all three seeds, but over 500 seeds
it read 490 with the bench's ff table and 489 with the ff table in tests/cases/model/. In seed 128
(restart of (1,0)) node (1,1) was left about 1% fast, its error changed sign every 62 cycles or so,
and the hold never let go. Neither change was
kept.

## Status then

Not fixed. A fix must give a follower a frequency pull that does not depend on the mean of a
slipping phase error, or keep the restarted node's clock away from its followers until it has
finished its measurement. Two candidates, neither of them tried:

- Count cycle slips per channel and move the integrator by a fixed number of fine codes towards
  the neighbour at each slip on a weighted channel. A slip shows as a capture at which the toggle
  has not changed (no or two rising edges of b in one cycle), and its direction is the sign of the
  saturated error after it. The sign change alone cannot mark it, because above about 1.5% the
  zero crossing also jumps from one saturated sign to the other (seed 234, cycle 12030).
- Let the sequencer of a follower with lol and mesh_locked low restart it warm from the band and
  fine start of its last cold start once mesh_locked has been low for a set time.

Either change sits in the feedback domain (zebrel_fb and its capture) or in the sequencer, and
needs the 500 seeds at tt, ss and ff run again.

## Status after the closed-loop coarse step

With the closed-loop measurement of the coarse step (failure note "Band change with a
counted FINE_PER_COARSE"), the cold start of the restarted node takes about 1600 reference cycles longer.
`zebrel-model mesh2 --table tests/cases/model/tables_C.txt` (500 starts, model) then read 500 at
tt, 500 at ss and 498 at ff. The two ff misses, seeds 5 and 126, show the same signature (every
node locked or one node slipping, no bidirectional set within the 12000-cycle budget). The ff row
is met with no margin, and the fault above stays open until followers gain a frequency pull.

## Fix: links off until the restarted node locks

The restarted node now keeps its clk_fb off its links (link_en low) from its restart until its
locked rises again, and a loss of lock never lowers link_en. While the link is off, every follower
reads the channel as stopped, feeds it as zero and holds its integrator and band tracking, so it
keeps the frequency it had and pulls in only phase when the link returns. No frequency-aided
return was needed.

Before the change, `zebrel-model mesh2 --table tests/cases/model/tables_ff.txt --starts 500`
(model, revision 7d73bb2) read 496, with misses at seeds 127, 364, 400 and 431, each a restart of
(0,0) that did not return to bidirectional lock within 12000 cycles. Run on for one more budget,
seed 127 came back after 13076 cycles and seed 431 after 12256, while seeds 364 and 400 were not
back within 24000 (that logic with the new mesh2 scenario, `--seed S --starts 1`, model). With the
change every run below read 500 of 500 (model), so no miss is listed.

| Tables | Corner | Good starts | Slowest start (cycles) | Slowest return after a restart (cycles) | CPU of mesh2 (s) |
|---|---|---|---|---|---|
| committed (tests/cases/model) | tt | 500 | 11143 | 7483 | 156.0 |
| committed | ss | 500 | 11141 | 7486 | 131.0 |
| committed | ff | 500 | 11090 | 7461 | 118.4 |
| fitted by `signoff sim signoff/zebrel.toml model --corner tt` | tt | 500 | 11143 | 7483 | 114.3 |
| fitted, `--corner ss` | ss | 500 | 11184 | 7653 | 113.6 |
| fitted, `--corner ff` | ff | 500 | 11090 | 7490 | 98.6 |

The budget of each phase is 12000 cycles. 116 of the 500 seeds restart (0,0), and the slowest
return is a restart of (0,0) at every corner: its own cold start takes about 6650 cycles, and the
followers pull in within a few hundred more.

The change costs time at the first start. Before it the slowest start took 7982 cycles at ff
(committed table). Now a follower cannot lock before its upstream node has locked and switched
its links on, and it then runs its own closed-loop coarse step (about 1600 cycles) before its own
locked rises. The 2x2 has two such stages below (0,0), so the slowest start takes 11090 to 11184
cycles, 816 cycles inside the budget at worst.

With the links raised at a node's first lock instead of at locked (note "Slow 2x2 start with the
links held until locked"), the 500 starts were run again on the logic of revision 30ccccd, once on
the nominal-RC tables that were committed in tests/cases/model/ before the tables took the sign-off
command's header (those of revision 15d0a38, on which the ff misses above were seen), and once on
the tables committed now (`zebrel-model mesh2 --table FILE`, model). Every run read 500 of 500
good starts and 500 good restarts.

| Tables | Corner | Good starts | Slowest start (cycles) | Slowest return after a restart (cycles) |
|---|---|---|---|---|
| nominal RC, revision 15d0a38 | tt | 500 | 8010 | 7351 |
| nominal RC, revision 15d0a38 | ss | 500 | 9299 | 7571 |
| nominal RC, revision 15d0a38 | ff | 500 | 7960 | 7342 |
| committed now | tt | 500 | 8033 | 7346 |
| committed now | ss | 500 | 7997 | 7524 |
| committed now | ff | 500 | 8037 | 7348 |

The slowest start keeps 2701 cycles of the 12000-cycle budget at worst (ss, nominal RC). A restart
still raises lol on a follower in 371 of the 500 runs at every corner, as the stopped channel
is counted for lol (note "A restarted node raises lol on its downstream neighbour").
