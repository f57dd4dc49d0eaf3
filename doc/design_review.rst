Design review
=============

The node plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan and recomputed its budgets. A second review of the plan and the
specification followed, again by reading only. The tables below keep each finding with its
severity, its fix and the test or run that covers it. A finding whose part is not built yet is
listed in ``signoff/pending`` under a key of its own. The second review's cases were checked by
hand against the plan's weight table and figures, and by a simulation where the part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - In lock e = ±1, so Kp e is a quarter of a fine code and the integer code seldom moves. The
       loop wanders on the integrator with periods of 60 to 1600 cycles, 73 to 86 ps peak to peak.
     - blocks the limit cycle row
     - First-order sigma-delta on the fraction of (Kp e + integrator), updated on both edges of
       clk_fb.
     - Transistor loop at tt (``limit_cycle_pp_ps``); the model sweep of the target fraction is
       not built yet.
   * - R2
     - The coarse decoder sat in the clk_fb domain, which is held in reset during the band
       search, so every search window counted the reset band.
     - blocks every cold start
     - Coarse register and decoder in the ref_clk domain.
     - Built in ``zebrel_coarse``. The cold-start case of the logic bench is not built yet.
   * - R3
     - The "within one count" rule of the band search failed for 22 to 55% of target positions.
     - blocks mesh starts
     - Compare the final band with the next one up and keep the nearer. cal_fail only at code 0
       or 63 with the count still on the wrong side.
     - Not built yet (band search).
   * - R4
     - FINE_PER_COARSE from 256-cycle counts is 21 to 48 against 34, so a band hop leaves up to
       13 codes of error and raises lol.
     - blocks mesh starts and drift tracking
     - Measure FINE_PER_COARSE in closed loop before locked rises.
     - Not built yet (sequencer). See also S6 below.
   * - R5
     - Lock judged on the combined error: +15 on N and -15 on W sum to 0 and raise locked.
     - blocks mesh starts
     - Judge locked and lol on every channel with a non-zero weight.
     - Not built yet (lock detection).
   * - R6
     - Bidirectional modes see 0.037 to 1.963 of a node's gain in a 4x4 mesh, leaving 14 to 40
       degrees of margin.
     - costs margin
     - KP_BI and KI_BI loaded with the bidirectional weights.
     - Not built yet (model bench).
   * - R7
     - 12 ps peak modulation at 50 MHz on 600 MHz is a -32.9 dBc sideband, already over the
       specification's -33 dBc.
     - costs margin
     - Budget of 6 ps peak (-39 dBc).
     - Unit tests of the spur measurement read 8 ps and 12 ps as -36.4 and -32.9 dBc.
   * - R8
     - L(1 MHz) of -95 dBc/Hz through the ss loop gives 13.3 to 16.5 ps rms from the DCO alone.
     - blocks the random jitter row
     - DCO target of -101 dBc/Hz at ss and 125 C, flicker included.
     - Not built yet (model bench with the DCO's noise).
   * - R9
     - Local enable inverters in the DCO add 252 devices, so a corner's loop run takes 28 to 41
       minutes.
     - costs time
     - Both enable polarities come from the logic. The loop starts 300 ps late with the
       integrator at the fitted fraction.
     - ``make core-timed CORNER=ss``: 200 ns of zebrel_core with the logic in d_cosim took 139 s
       of CPU, with 1046 devices in the flattened netlist (results below). The whole 3.5 us loop
       is over the 30 minutes, and the two-run method is not built yet (listed).
   * - R10
     - At N = 12 the chain of 2/3 cells gives clk_fb 4 of 12 DCO cycles high (33%), so
       half-cycle paths timed at 50% were overstated.
     - slack row could pass on a failing path
     - Retime stage with both phases at least 40%, or a constraint on the measured shortest
       phase.
     - ``make divider-tt`` prints clk_fb's high and low times for N = 9 to 15. Both phases are at
       least 40% at tt, ss and ff (results below).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Link delay between tiles is not compensated. In a 2x2 bidirectional mesh with 100 ps
       links, zero combined error needs B = C = D/2 + d and D = B + d, so B = 300 ps and
       D = 400 ps, and adjacent routers sit 300 ps apart.
     - blocks the mesh rows
     - Feed each channel's own clk_fb to input a through a copy of that link's driver and wire.
       Link delay and its mismatch go into the model and the skew budget.
     - Not built yet (zebrel_node and the mesh model). The case was checked by hand from the
       weight table.
   * - S2
     - Band tracking changes the coarse code (ref_clk) and the fine code (clk_fb) in different
       cycles, leaving a 12 MHz step uncompensated for two or more cycles, about 800 ps.
     - breaks drift tracking
     - After the search, the tracking coarse code and its decoder move to the clk_fb domain, and
       both codes change on the same edge.
     - Not built yet (band tracking).
   * - S3
     - A mesh never returns to unidirectional coupling, so a restarted node can hold a mesh in a
       symmetric state away from lock.
     - blocks single-node restarts
     - lol clears locked. When mesh_locked falls, every node reloads its unidirectional weights
       and gains until mesh_locked has been high again for 256 cycles.
     - Not built yet (sequencer, mesh runs).
   * - S4
     - A stopped neighbour clock leaves the detector holding its last result, so locked stays
       high while the integrator runs the DCO away.
     - misses a loss of lock
     - Each channel gets a toggle that changes with every completed comparison. A channel whose
       toggle stops counts as saturated for locked and lol, feeds zero to the filter and blocks
       band tracking.
     - ``make detector-stopped``: with b stopped low after three comparisons in which b led by
       150 ps, bb still reads 1.80 V five cycles later, so the case holds for the built detector.
       Lock detection is not built yet (listed).
   * - S5
     - The model agreement figure divides the RMS difference over 100 cycles by the initial
       error, so a model with twice the loop gain scores 9%.
     - agreement row could pass a wrong model
     - Divide by the RMS of the transistor error over the same cycles, and end the window once
       the step has settled, at about 40 cycles.
     - Not built yet (model bench).
   * - S6
     - With a fine span of about two coarse steps, FINE_PER_COARSE measured around fine code 32
       needs codes 2 and 62, within 4 of an end, so band tracking fires and undoes the step.
     - blocks drift tracking
     - Measure FINE_PER_COARSE before the PI filter starts, by counting clk_half at two adjacent
       coarse codes and at fine codes 0 and 63. Tracking stays off until then.
     - Not built yet (sequencer). The DCO bench gives the ratio of coarse to fine step.

Results
-------

R9, timed core run. ``make core-timed CORNER=ss`` fitted the band at ss and ran 200 ns of
zebrel_core with the logic in d_cosim, a 30 ps step and trap. It took 139 s of CPU (194 s of wall
time on a machine shared with other runs). The flattened netlist holds 1046 devices: the DCO 521,
the detector 274 (arbiter 58, TDC 216), the divider 180, and 71 in the other blocks. The whole
3.5 us loop at tt took 2831 s of CPU, against the plan's 23 minutes, so a corner's loop run is
over the 30 minutes that the specification allows before the two-run method takes its place.

R10, clk_fb phases. ``make divider-tt`` drives zebrel_divider and zebrel_retime from 600 MHz at
tt (schematic):

.. list-table::
   :header-rows: 1

   * - N
     - High (ns)
     - Low (ns)
   * - 9
     - 8.261
     - 6.740
   * - 10
     - 8.258
     - 8.408
   * - 11
     - 9.925
     - 8.408
   * - 12
     - 9.927
     - 10.073
   * - 13
     - 11.593
     - 10.073
   * - 14
     - 13.260
     - 10.073
   * - 15
     - 14.927
     - 10.073

The shortest phase is the low phase at N = 15, 40.29% of the period at tt, 40.35% at ss and
40.22% at ff. Each 2/3 cell's output is the OR of its count flop and a copy taken on the falling
input edge, which lengthens the high phase, and the retime flop samples the inverted divider
output. Timing of the clk_fb half-cycle paths uses the measured shortest phase.
