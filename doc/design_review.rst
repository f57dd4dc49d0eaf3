Design review
=============

The node plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan and recomputed its budgets. A second review of the plan and the
specification followed, again by reading only. A third review took the first closed loop apart
after it had locked on transistors at tt, ss and ff. The tables below keep each finding with its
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
     - Transistor loop (``limit_cycle_pp_ps``), and the model's sweep of the integrator fraction
       at N = 9 to 15 (row ``model_limit_cycle_sweep``).
   * - R2
     - The coarse decoder sat in the clk_fb domain, which is held in reset during the band
       search, so every search window counted the reset band.
     - blocks every cold start
     - Coarse register and decoder in the ref_clk domain.
     - The search runs in the ref_clk domain (``zebrel_sequencer``, ``zebrel_coarse``), and
       clk_fb takes the coarse register over afterwards (F10). Cold starts at N = 9, 12 and 15 in
       the logic bench (row ``logic_bench``) and in the model's 2x2 starts (row ``mesh_start``).
   * - R3
     - The "within one count" rule of the band search failed for 22 to 55% of target positions.
     - blocks mesh starts
     - Compare the final band with the next one up and keep the nearer. cal_fail only at code 0
       or 63 with the count still on the wrong side.
     - ``tb_sequencer`` and the logic bench's cold starts, with the target slid over one coarse
       step, and its case of a target outside the DCO's range that ends in cal_fail with the PI
       filter off.
   * - R4
     - FINE_PER_COARSE from 256-cycle counts is 21 to 48 against 34, so a band hop leaves up to
       13 codes of error and raises lol.
     - blocks mesh starts and drift tracking
     - Measure FINE_PER_COARSE in closed loop before locked rises.
     - Measured by the sequencer before the PI filter starts (S6). The model prints the error of
       the measured FINE_PER_COARSE against the fitted DCO (row ``model_fine_per_coarse_error``).
   * - R5
     - Lock judged on the combined error: +15 on N and -15 on W sum to 0 and raise locked.
     - blocks mesh starts
     - Judge locked and lol on every channel with a non-zero weight.
     - ``zebrel_lock`` judges each channel with a non-zero weight. The logic bench's case of two
       channels at +15 and -15 must not raise locked (``tb_lock`` too).
   * - R6
     - Bidirectional modes see 0.037 to 1.963 of a node's gain in a 4x4 mesh, leaving 14 to 40
       degrees of margin.
     - costs margin
     - KP_BI and KI_BI loaded with the bidirectional weights.
     - The model prints the least phase margin over every mode of one node, the 2x2 and the 4x4
       mesh, N = 9 to 15 (row ``model_phase_margin``, at least 45 degrees).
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
     - Not built yet. The random jitter estimate needs the DCO's impulse sensitivity and device
       noise in the model (``zebrel:spec:random_jitter`` in ``signoff/pending``).
   * - R9
     - Local enable inverters in the DCO add 252 devices, so a corner's loop run takes 28 to 41
       minutes.
     - costs time
     - Both enable polarities come from the logic. The loop starts 300 ps late with the
       integrator at the fitted fraction.
     - ``make core-timed CORNER=ss`` (results below). The whole 3.5 us loop is over the 30 minutes,
       so the loop bench uses the specification's two-run method, and ``make loop-corners`` keeps
       the whole run.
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
     - The model carries the link delay and its mismatch into the 2x2 and 4x4 meshes (rows
       ``mesh_start`` and ``mesh_neighbour_error``). zebrel_node with its link copies is not built
       yet (``cell_zebrel_node``).
   * - S2
     - Band tracking changes the coarse code (ref_clk) and the fine code (clk_fb) in different
       cycles, leaving a 12 MHz step uncompensated for two or more cycles, about 800 ps.
     - breaks drift tracking
     - After the search, the tracking coarse code and its decoder move to the clk_fb domain, and
       both codes change on the same edge.
     - ``zebrel_track`` in the clk_fb domain (``tb_track``), the logic bench's band change, and the
       model's drift through a band change (rows ``model_band_change_excursion`` and
       ``model_band_change_lol``).
   * - S3
     - A mesh never returns to unidirectional coupling, so a restarted node can hold a mesh in a
       symmetric state away from lock.
     - blocks single-node restarts
     - lol clears locked. When mesh_locked falls, every node reloads its unidirectional weights
       and gains until mesh_locked has been high again for 256 cycles.
     - Every one of the model's 2x2 starts ends with the restart of one node (row ``mesh_start``),
       and the logic bench has a mesh restart case.
   * - S4
     - A stopped neighbour clock leaves the detector holding its last result, so locked stays
       high while the integrator runs the DCO away.
     - misses a loss of lock
     - Each channel gets a toggle that flips at every rising edge of its b input, so b held low
       or high stops it. A channel whose toggle stops counts as saturated for locked and lol,
       feeds zero to the filter and blocks band tracking.
     - ``make detector-stopped`` (b stopped low and high), the logic bench's stopped input, and
       the model's stopped neighbour in a 2x2 mesh (rows ``model_stopped_neighbour_lol`` and
       ``model_stopped_neighbour_zero``).
   * - S5
     - The model agreement figure divides the RMS difference over 100 cycles by the initial
       error, so a model with twice the loop gain scores 9%.
     - agreement row could pass a wrong model
     - Divide by the RMS of the transistor error over the same cycles, and end the window once
       the step has settled, at about 40 cycles.
     - zebrel-measure divides by the RMS of the transistors' error over 40 pairs. The unit test
       ``Agreement.TwiceTheGainFailsInBothOrders`` fails a model with twice the gain. Row
       ``model_agreement`` read 9.5, 8.7 and 7.0% at tt, ss and ff in the sign-off run of
       revision fd78396 (step run on the schematic against the model).
   * - S6
     - With a fine span of about two coarse steps, FINE_PER_COARSE measured around fine code 32
       needs codes 2 and 62, within 4 of an end, so band tracking fires and undoes the step.
     - blocks drift tracking
     - Measure FINE_PER_COARSE before the PI filter starts, by counting clk_half at two adjacent
       coarse codes and at fine codes 0 and 63. Tracking stays off until then.
     - ``tb_sequencer``, and the model's cold starts at N = 9, 12 and 15 (row
       ``model_fine_per_coarse_error``).

Review of the first loop
------------------------

The first closed loop (every leaf on transistors, the logic in d_cosim, locked at tt, ss and ff
from a warm start) was reviewed by reading its netlists, benches, measurement code and logic, by
re-running the DCO, divider and detector benches at tt, by mutating the measurement code, and by
placing the logic in the kit's stock OpenROAD flow. A finding marked "open" has its part still to
be built, and stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 25 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - loop.locked never tested settling. A -90 to 0 ps ramp with no limit cycle read locked = 1
       and a 66.6 ps limit cycle, and the ss limit cycle of 44.98 ps was read from such a window.
     - serious
     - The lock judgement adds a settling test: the means of four blocks of the window agree
       within 20 ps, the fitted line drifts by at most 25 ps, and every clk_fb interval is one
       reference period.
     - ``Settling.RampToZeroIsNotLocked``, ``Settling.DroppedClockPulseIsNotLocked`` and the other
       Settling tests. The limit cycle rows are read only from a window that passes the test.
     - fixed
   * - F2
     - The TDC, arbiter, mux and output buffer carried no wire loads.
     - serious
     - Estimated wire capacitors in each cell, with the length each stands for.
     - ``make detector-tt`` re-run at tt, ss and ff (bench/detector/README.md): LSB 53.3, 66.5 and
       43.4 ps (schematic).
     - fixed
   * - F3
     - The loop deck left bb, t0 to t7 and clk_fb unloaded.
     - serious
     - A kit inverter and 15 fF on each detector output, and a clkbuf_16 and clkbuf_8 tree root
       with wire on clk_fb and ref_clk.
     - bench/loop/loop.spice, in every loop run.
     - fixed
   * - F4
     - The limit cycle was never checked against the simulator's time step.
     - minor
     - A short in-lock window at an 8 ps step and the default reltol.
     - Not built yet (``review_f4_time_step``).
     - open
   * - F5
     - The 300 ps start error came from a separate probe run and was never checked, and malformed
       waveform rows were skipped.
     - minor
     - The loop bench prints the first counted pair's error from the measured run and fails
       outside 300 ± 50 ps. A malformed row is an error.
     - ``Tool.PrintsStartErrorAndTrajectory``, ``Tool.FailsOnGarbledLine``, the Waveform tests and
       the bench library's read_columns tests.
     - fixed
   * - F6
     - The DCO fault was caught only because a negative coarse step flipped the overlap's sign,
       and the current measures defaulted to 0.
     - minor
     - Single-step monotonic figures with rows, and the fault aimed at them.
     - Rows ``dco_coarse_monotonic`` and ``dco_fine_monotonic`` (bench ``dco_steps``), fault
       ``dco_swapped_enables``. Checked current measures are not built yet
       (``review_f6_current_measures``).
     - partly fixed
   * - F7
     - clk_fb logic ran from capture to pi.x in one low half-cycle, -24.5 ns at ss_100C_1v60.
     - serious
     - The combined error is registered, the gains are shift-and-add, and every long clk_fb path
       has a whole cycle. The first code that carries a comparison appears 2.5 cycles after it,
       and the model carries that latency.
     - ``make flow-place``: placed in the stock flow at 16 ns, worst setup slack +0.133 ns at
       ss_100C_1v60 and worst hold slack +0.197 ns at ff_n40C_1v95 (doc/design.md).
     - fixed
   * - F8
     - Gains, weights and mode reached clk_fb unsynchronised, so a Ki change at an edge could
       store a 32-code jump.
     - serious
     - Shadow copies in the clk_fb domain, loaded by a synchronised apply pulse with
       acknowledgement.
     - ``tb_apply`` changes Ki and the weights at every offset from a clk_fb edge and sees no jump
       in x. A restart or disable written together with new settings holds the apply from its own
       cycle, so the settings leave with the start's load (``tb_sequencer``, failure note "New
       settings sent ahead of a restart's load").
     - fixed
   * - F9
     - The sigma-delta added one fraction on both edges of an uneven clk_fb, so the mean code was
       off by 0.1, bistable at 0.5 and not monotonic.
     - serious
     - Each edge is weighted by the DCO cycles of the phase it starts.
     - ``tb_sigma_delta`` at N = 9, 12 and 15: exact and monotonic mean code.
     - fixed
   * - F10
     - The coarse register lived on ref_clk, so tracking could not move both codes on one edge.
     - serious
     - clk_fb owns the coarse register after the band search, loaded through a handshake.
     - ``tb_track``, ``tb_fb`` and the logic bench's band change.
     - fixed
   * - F11
     - en and enb agreed briefly at every sigma-delta edge.
     - minor
     - Both polarities from matched flops.
     - ``tb_decoders``, and the model's check of every enable pair at every evaluation.
     - fixed
   * - F12
     - The shift truncated towards minus infinity, and x could sit above 63.0 with the code held.
     - minor
     - Symmetric rounding, and a clamp at 63.0.
     - ``tb_pi``.
     - fixed
   * - F13
     - A read-modify-write of DIV was refused, and bad weights, a zero mantissa and CAL_COARSE =
       64 were taken silently.
     - minor
     - Only writable fields are checked, and every bad value is refused and flagged in STATUS and
       bad_write.
     - ``tb_regs`` and the logic bench's refused writes.
     - fixed
   * - F14
     - The logic tests used a 33% clk_fb, and the reset test never drove unknown inputs.
     - minor
     - Tests run with the measured clk_fb phases, and the reset test drives unknown inputs and a
       stopped clk_fb.
     - ``tb_reset`` in Icarus, run by the logic bench.
     - fixed
   * - F15
     - The retime sampled on rising tree_fb while the divider changed on falling tree_fb. The
       transistor loop at ss, N = 13, got 22 extra clk_fb pulses in 3.5 us and did not lock.
     - serious
     - The retime samples on the falling edge of tree_fb.
     - Rows ``retime_setup_slack`` and ``retime_hold_slack`` over 450 to 750 MHz and N = 9 to 15
       (bench ``divider``), and the loop re-run at ss with N = 13 (results below).
     - fixed
   * - F16
     - No supply isolation for the DCO, and the logic drew no current in the loop bench.
     - serious
     - A vdd_dco pin with its own damped decap, logic current in the loop bench, and a pushing
       figure.
     - Not built yet (``review_f16_supply``).
     - open
   * - F17
     - mux_a switched its top nfet and mux_b its bottom one, 2 to 3 ps of one sign a link.
     - serious
     - mux_a takes clk_fb on both inputs with sel = ref_node.
     - The detector bench's neighbour-mode case prints the offset beside the reference mode's:
       0.31, 0.56 and 0.09 ps at tt, ss and ff against -0.07, 0.045 and -0.125 ps in reference
       mode (schematic), where the old mux read -14.17 ps at tt.
     - fixed
   * - F18
     - The ss loop gain was 0.6 of tt's, which left the ss limit cycle without margin.
     - serious
     - Kp and Ki are normalised by the fine step that the sequencer measures (gain scale in
       FINE_PER_COARSE).
     - The model's margins and sweep at tt, ss and ff (rows ``model_phase_margin`` and
       ``model_limit_cycle_sweep``).
     - fixed
   * - F19
     - Stage 0's shared footer and uneven unit counts give a 5-code step pattern.
     - minor
     - Matched stages, and a sweep of consecutive codes.
     - The single-step bench sweeps consecutive codes (``dco_steps``). Matched stages are not built
       yet (``review_f19_stage_match``).
     - open
   * - F20
     - Flicker comes mostly from the short coarse units.
     - minor
     - The units' flicker in the jitter estimate.
     - Not built yet (``zebrel:spec:random_jitter``).
     - open
   * - F21
     - The arbiter's dummy on grant_a is not a full copy of the hold flop's load, and its offset
       comes from 10 seeds at tt only.
     - minor
     - A complete dummy before drawing, and mismatch at every corner.
     - Not built yet (``zebrel:spec:arbiter_offset``).
     - open
   * - F22
     - The output buffer's edges were known at tt only, and the tree lacked its 30 fF of clock
       inputs.
     - minor
     - Tree load completed, and edges at every corner.
     - Not built yet (``review_f22_outbuf_corners``).
     - open
   * - F23
     - The receiver adds about 1.7 ps rms from kT/C and 15 ps per 10 mV of supply.
     - minor
     - Both in the jitter estimate and the supply run.
     - Not built yet (``zebrel:spec:random_jitter``).
     - open
   * - F24
     - The TDC's eighth tap carries no information in the decode.
     - minor
     - Use it as a saturation flag for lol, or remove it.
     - Not built yet (``review_f24_eighth_tap``).
     - open
   * - F25
     - Some devices have no reason beside them.
     - minor
     - A reason beside each device.
     - Not built yet (``review_f25_device_reasons``).
     - open

Results
-------

F15, transistor loop at ss with N = 13. ``bench/local ss bench/loop/run --divide 13 --whole
--jobs 1`` (run build/loop/ss-n13, every block on transistors, schematic, the TDC before its toggle
was clocked from b) ran 3.5 us at 650 MHz from a 292 ps start error and measured the last 1.5 us.
It locked (locked = 1, the logic's own locked at 1.62 us), with a static phase error of -2.5 ps, a
reference spur of -63.1 dBc and a limit cycle of 43.0 ps. clk_out gave 975 rising edges in the
window, as 650 MHz asks, and the worst clk_fb interval was 5.4 ps from one reference period, so no
extra clk_fb pulse appeared. Its model comparison read 98.2%, because the model tables hold their
fine sweep only in the band for 600 MHz, so that figure says nothing of the model at N = 13. The run
took 4377 s of CPU.

Whole loops on transistors. ``make loop-corners`` ran the whole 3.5 us loop at N = 12 with every
block on transistors (schematic) at tt, ss and ff, with the logic at a gain scale of 1.0 because
the runs started before the warm start carried the calibrated register 11. They read locked 1, 0
and 1, static phase errors of 0.68, -5.88 and -0.95 ps, spurs of -62.7, -62.7 and -57.0 dBc, limit
cycles of 40.3, 54.6 and 48.4 ps, and model figures of 10.6, 6.2 and 24.4%, with 3971, 3665 and
5092 s of CPU for the whole run. At ss the window was not settled (block spread 32.2 ps, drift
33.8 ps). The results table is in bench/loop/README.md, and the runs were not repeated with the
calibrated register 11.

R9 and the two-run method. The loop bench's step run (every block on transistors, 40 counted
pairs) and settling run (every analog block a fitted stand-in, 3.5 us) took 2210, 2161 and 2637 s
of CPU with the fit at tt, ss and ff (runs build/loop-gain/C, on a machine shared with other
runs), against 3629 to 4377 s for one whole 3.5 us run on transistors.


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
