Design review
=============

The node plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan and recomputed its budgets. A second review of the plan and the
specification followed, again by reading only. A third review took the first closed loop apart
after it had locked on transistors at tt, ss and ff. The tables below keep each finding with its
severity, its fix and the test or run that covers it. A finding whose part is not built yet is
listed in ``signoff/pending`` under a key of its own. The second review's cases were worked
through the plan's weight table and figures by reading, and run in a simulation where the part
exists.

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
     - The settling run's window once at an 8 ps step and the default reltol.
     - ``make loop-fine-step`` at tt (doc/loop_whole_runs.md, "Settling run against the
       simulator step"): the limit cycle moved by 1.4 ps and the static error by under 1 ps. ss
       and ff were not run at the finer step.
     - fixed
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
     - The ring and its output buffer sit on vdd_dco with zebrel_decap_dco (100 pF behind 3 ohm
       of poly, a Q of 0.78 with 1 ohm and 1 nH), and the rest of the core on vdd with 300 pF
       (resonance 290 MHz), from ``make supply-impedance`` at tt (schematic, doc/supply.md). The
       dco bench prints the pushing (589.7 MHz/V at tt, schematic). The loop bench feeds each
       pin through its own 1 ohm and 1 nH and draws the clock charge of the synthesised logic's
       flops from vdd, and prints the supply it ran with.
     - fixed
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
     - grant_a carries a whole copy of the hold flop (spice/zebrel_arbiter.spice, drawn). The
       arbiter bench runs 30 mismatch samples at tt, ss and ff in both modes on the extracted
       arbiter (rows ``arbiter_offset`` and ``arbiter_offset_neighbour``).
     - open (offset missed at ss on the extracted arbiter, listed)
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
     - Supply run: the receiver sits on vdd with the logic, and the loop bench draws the logic's
       clock charge from vdd (about 127 mV peak to peak at tt, schematic). The receiver's delay
       moves by +0.40 ps/mV and the divider's by -0.23 ps/mV (fit's clocks run at tt, vdd moved
       20 mV either way, doc/supply.md). The jitter estimate is not built yet
       (``zebrel:spec:random_jitter``).
     - open (jitter estimate)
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
     - Each device of the arbiter, output buffer, mux and TDC has its reason beside it (read in
       the files).
     - fixed

Review of the model landing
---------------------------

The landing of the logic, the model and the corners was reviewed by five readers side by side,
with whole 3.5 us transistor loops run beside them, and one more reader then reviewed the fixes
before work began (P1 to P6). The loop rows, the benches and the mesh restart changed as a result.
Figures are in the README's results table (sign-off run), in doc/loop_whole_runs.md (whole
transistor runs) and in doc/crossings.md (the crossings of the corners).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 27 21 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - G1
     - The loop rows were read from a settling run in which every analog block but the decap was
       a fitted stand-in, with no logic loads.
     - serious
     - The settling run's stand-ins are the oscillator, output buffer, divider and retime alone.
       The receiver, both muxes and the detector are transistors, and bb, t0 to t7, toggle,
       clk_fb and ref_clk carry the logic's loads (bench/loop/loads.spice).
     - Bench loop in the sign-off run at tt, ss and ff (rows static_phase_error, ref_spur,
       limit_cycle_jitter), and the whole transistor runs of ``make loop-corners``.
     - fixed
   * - G2
     - No spur figure came from the transistor oscillator on its supply.
     - serious
     - The step run saves clk_out and reads the spur over its last 0.4 us. The row takes the
       worse of that and the settling run, each printed with its run's name.
     - Bench loop, row ref_spur.
     - fixed
   * - G3
     - The transistor arbiter's decision near zero error was never judged in the loop.
     - serious
     - Over the settled window the count and bb of every comparison are checked against the
       arbiter and TDC tables (window_count_misses, window_bb_misses), and locked needs both at 0.
     - Bench loop, rows lock_typical and lock_corners.
     - fixed
   * - G4
     - The limit cycle was read at one integrator fraction.
     - serious
     - The settling run locks at the worst fraction of the model's sweep at N = 12
       (sweep_N12_fraction), set by a reference offset of a few tens of kHz. The sweep also
       prints the worst mean error.
     - Bench loop, row limit_cycle_jitter.
     - fixed
   * - G5
     - A run cache shared ngspice results between benches and into the planted faults.
     - serious
     - The cache is removed, and each bench simulates what it reports. The model fit prints the
       CPU of each run, measures only the points that a table needs, and merges the DCO units
       that hold one level (``m=`` on each device line).
     - Every bench of the sign-off run prints its own CPU (``bench_cpu_s``).
     - fixed
   * - G6
     - A follower tracked a restarting node through its band search, and a restart of (0,0)
       missed the 2x2 start budget at ff (496 of 500 on the nominal-RC tables).
     - serious
     - A node holds its output link_en low from its own reset or restart until its loop first
       locks again, and never lowers it on lol. A follower reads the stopped channel, feeds zero
       from it and holds its integrator and band tracking. The model keeps a node's clk_fb off
       its links meanwhile.
     - Row mesh_start in the sign-off run at tt, ss and ff; the same 500 starts on the earlier
       nominal-RC tables (doc/failures/logic-ff-mesh2-restart-misses.md); logic bench cases
       reference_restart and live_and_restarting.
     - fixed
   * - G7
     - A locked node whose clk_fb stopped kept locked at 1.
     - serious
     - locked and lol are qualified in the ref_clk domain by the band counter's progress, armed
       once locked has risen.
     - Logic bench case disable: locked falls and lol rises within 8 reference cycles, in STATUS
       too.
     - fixed
   * - G8
     - The reset test never ran clk_fb or clk_half.
     - serious
     - Both clocks run at the measured duty with unknown inputs from release, clk_fb stops after
       lock, and STATUS is read after a disable. Any unknown output fails.
     - ``make rtl-test`` (the reset test).
     - fixed
   * - G9
     - clk_fb setup slack was +0.09 ns after placement, and the asynchronous buses were
       unbounded.
     - serious
     - A carry_fall copy per eight fine units, and the sigma-delta's fraction in two copies. The
       set_max_delay bounds on the synchronised buses are not written yet.
     - ``make flow-place`` (doc/failures/logic-placement-slack-ss.md); routing is not built.
     - partly fixed (``logic_setup_slack``, ``review_g9_max_delay``)
   * - G10
     - The least phase margin rested on one rounding of register 11, with a fixed latency.
     - minor
     - The gain scale has seven fractional bits (1.7). The latency comes from the model's own
       probe of the Verilated logic at each N, and the margin is printed one gain-scale step
       either side (margin_least_step_move_deg).
     - Bench model, row model_phase_margin.
     - fixed
   * - G11
     - model_error_pct passed a model with one more cycle of latency.
     - serious
     - The window starts at the first pair that a correction can reach, from the model's reach
       record, and zebrel-measure prints it (agreement_first_pair).
     - Unit test ``OneMoreCycleOfLatencyFails``. A model one cycle faster still passes at tt
       (doc/failures/model-agreement-latency.md). From the first reachable pair the ff figure
       reads 20.8%, over its limit (``zebrel:spec:model_agreement``).
     - fixed, one listed miss (``model_agreement_faster_model``)
   * - G12
     - The logic bench ran on fitted tables from outside the sign-off command.
     - minor
     - Typed tables of the plan's nominal, slow and fast design points in tests/cases/logic.
     - Bench logic.
     - fixed
   * - G13
     - The 4x4 neighbour error was printed from one seed.
     - minor
     - The worst of 8 seeds is printed. Detector chopping is not built.
     - Bench model, stretch row mesh_neighbour_error.
     - partly fixed (``mesh_neighbour_error_stretch``)
   * - G14
     - The datasheet quoted a whole run of the sign-off run, which has none.
     - minor
     - Each figure names its real run and netlist kind.
     - doc/datasheet.md, README.md.
     - fixed
   * - G15
     - The benches had become a framework.
     - serious
     - bench/loop/run keeps the sign-off mode, and bench/loop/study the whole run and the
       fine-step study. One deck filler, one corner header (bench/local) and one DCO-point deck
       in bench/lib. Each bench guide is a page.
     - Unit tests of the bench library (tests/unit/test_bench_lib.py).
     - fixed
   * - G16
     - After a 300 ps step the loop sat inside the first TDC threshold for about a microsecond.
     - minor
     - The settled window starts after the tail, judged by the settling test. The lock time and
       the two changes that would shorten it are written down. Neither change is built.
     - Whole runs in doc/loop_whole_runs.md ("Lock time from a 300 ps start"). In the sign-off
       run the tail at ss takes the step run's lock entry to -101.27 ps against 100, so
       lock_corners is missed at ss (failure note "Step run at ss misses its lock entry in the
       tail").
     - partly fixed (``review_g16_entry_tail``, ``zebrel:spec:lock_corners``)
   * - G17
     - The loop bench could not measure a run at N other than 12.
     - serious
     - The fit measures fine codes around the run's own target (``--divide N``).
     - Whole runs at tt with N = 9 and 15 in doc/loop_whole_runs.md.
     - fixed
   * - G18
     - On a fresh machine ``make build`` stopped at the missing FFTW.
     - minor
     - ``make deps`` installs the Debian packages and checks the tools, and ``make build``,
       ``make loop-tt`` and ``make test`` depend on it. ``.ci/run`` calls it.
     - ``.ci/run`` on a clean clone.
     - fixed
   * - P1
     - A stopped channel counted as saturated, so a slip rule would fire on every restart.
     - serious
     - A stopped channel is never a slip. No frequency-aided return is built.
     - Logic bench case live_and_restarting.
     - fixed
   * - P2
     - A band-counter return could not land within the start budget.
     - serious
     - link_en alone. Followers hold frequency and pull in phase only.
     - Row mesh_start.
     - fixed
   * - P3
     - Without the cache, CI would have needed 260 to 272 CPU-minutes.
     - serious
     - A cheaper fit, a short settling run from the loop's lock point, and the CPU of each bench
       printed. The estimate for the benches still to come is in doc/ci_budget.md.
     - ``.ci/run`` under /usr/bin/time on a clean clone: 33.7 minutes and 170.4 CPU-minutes
       (doc/ci_budget.md).
     - fixed
   * - P4
     - The planted arbiter_swapped_grants patch edits the schematic, which the extracted arbiter
       will replace.
     - serious
     - The fault is re-aimed at the drawing script once the arbiter is drawn.
     - tests/faults/arbiter_swapped_grants.patch labels bb on the flop that holds
       grant_a in layout/zebrel_arbiter.py, and the fault's build draws the copy again (``make layout``), so
       the extracted arbiter's sign inverts and the model's 2x2 starts miss (0 of 500 at tt in a
       model bench run on such a copy). A second layout fault, arbiter_long_wire, runs b_buf's
       wire 200 um further and fails ``arbiter_offset``.
     - fixed (fault entries in signoff/zebrel.toml, judged in the sign-off run)
   * - P5
     - bb had 37 ps of overdrive in the step run's last pairs.
     - serious
     - As G3.
     - Bench loop (window_bb_misses).
     - fixed
   * - P6
     - The sweep's worst fraction lies at N = 9, lol could not rise within 4 cycles, and an
       a-side link copy on link_en would block a restarting node.
     - minor
     - The settling run takes N = 12's worst fraction, lol rises within 8 cycles once armed, and
       the a-side link copy's enable is tied high when the node is built.
     - Bench loop; logic bench case disable. The node is not built yet.
     - partly fixed (``cell_zebrel_node``)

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

Whole loops on transistors. The first ``make loop-corners`` ran the whole 3.5 us loop at N = 12
with the logic at a gain scale of 1.0, before the warm start carried the calibrated register 11.
It locked at tt and ff but not at ss, where the window was not settled (block spread 32.2 ps,
drift 33.8 ps). The runs were repeated with the calibrated register 11 and the final logic, at tt,
ss and ff and at tt with N = 9 and 15, and every one locked; their figures are in
doc/loop_whole_runs.md.

R9 and the two-run method. Before the review of the model landing, the loop bench's step run
(every block on transistors, 40 counted pairs) and settling run (every analog block a fitted
stand-in, 3.5 us) took 2210, 2161 and 2637 s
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
