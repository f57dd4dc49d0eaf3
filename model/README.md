# Zebrel loop model

The loop model runs the node's logic, verilated from `rtl/zebrel_*.sv`, inside an event-driven
simulation of the analog blocks. Time is continuous. The engine keeps one event queue for every
node of a mesh and acts only at edges: both edges of ref_clk and clk_fb, each input edge of a
detector channel, and each new code at the DCO. The logic is evaluated at every clock edge that
it sees, and takes the detector outputs that have settled by then.
The analog blocks come from a table of one corner (see Tables), which bench/model/fit writes from
block runs at that corner.

## Blocks

| Block | Model |
|---|---|
| DCO | Frequency from the table's `dco_point` records: the band ends are interpolated between the measured coarse codes, and the fine code follows the shape of the band with the most fine points. The phase advances at a constant frequency between code changes, so every edge time is solved exactly. dco_en stops and starts the phase. |
| Codes | The counts of ones in coarse_en and fine_en after each evaluation of the logic, applied 0.4 ns later (`--logic-delay`). Every evaluation in which en and enb are not complements, or en is not a thermometer code, is counted as an enable-pair violation. |
| Divider | N = 8 + div_p, read at each rising edge. clk_fb rises every N DCO cycles and falls after the high phase of `divider_phase`, both tree_delay_s + divider_delay_s after the DCO edge. clk_half toggles at each rising edge of clk_fb, in the same evaluation, because it clocks only the band counter. |
| Reference | 50 MHz, received ref_clk receiver_delay_s after ref_in, with phase steps on request. |
| Detector | Input a is the node's clk_fb through the mux, and through the copy of the link in neighbour mode, whose enable is tied high. Input b is ref_clk through the mux, or a neighbour's link through its delay, its mismatch and the mux. A link carries the neighbour's clk_fb while the neighbour's link_en is high, falls at once when link_en falls, and starts again at the next rising edge of clk_fb after link_en rises. The strobe is the rising edge of a AND b, which compares the last rising edge of each input. bb follows arbiter_switch_s (plus the channel's offset) and arbiter_bb_when_a_leads, the count follows tdc_threshold_s on the side of t_b - t_a, and bb and the count change detector_valid_s after the strobe. The toggle flips detector_valid_s after every rising edge of b, whatever a does, so a b input that stops high or low stops it. A b held high still strobes a saturated comparison at every rising edge of a. |
| Register bus | Writes and reads, one a reference cycle, presented half a cycle before the rising edge and started three cycles after the node's reset release. While idle the bus reads STATUS, so the bidirectional flag is known every cycle. |
| Mesh | Node (0,0) is the reference node. Every other node runs in bidirectional mode with the weights of the plan's table, written at start with DIV and CTRL. mesh_locked is the AND of every node's locked. |

The sign of the detector comes from the table only, so a fault that swaps the arbiter's grants in
the circuit reaches the model through the fit.

## Mismatch and start conditions

Every mesh start draws these from its seed, with a generator written out in `random.hpp`, so a
seed gives the same start on any machine.

| Quantity | Draw | Reason |
|---|---|---|
| DCO frequency of each node | normal, sigma 1% | larger than the local mismatch expected of a ring this size, and enough to put neighbours in different bands |
| Arbiter offset of each channel | normal, sigma 6.67 ps | the largest that the arbiter offset row (20 ps at 3 sigma) allows |
| Link into each channel's b | normal, link_mismatch_sigma_s | difference between a link and its copy on input a |
| DCO start phase and divider count | uniform | |
| Reset release | uniform over 2 reference cycles | |
| Reference phase | uniform over a period | |

The single-node scenarios (step, cold, relock, sweep, drift, margins) use a nominal node.

## Tables

The tool reads the text format of the model tables (one record a line, `#` comments, SI units).
Every record must be there once, `divider_phase` for N = 9 to 15 with high + low = N, both sides
of `tdc_threshold_s` for K = 1 to 8 in rising order, and fine 0 and 63 at two coarse codes or
more. A missing, repeated, unknown or garbled record stops the tool with the file and line.
`tests/cases/model/typed_tt.table` is typed for the tests from the DCO and detector benches at
tt, with rounded delays.

## Commands

Build the tool and the tests (`build/bin/zebrel-model`), then run the tests:

```
make model-build
make model-test
```

Run a scenario, or all of them, at one corner:

```
build/bin/zebrel-model mesh2 --table tables.txt --starts 500
build/bin/zebrel-model all --table tables.txt --out build/model/step_trajectory.txt
build/bin/zebrel-model sweep --table tables.txt --sweep-divide 12
build/bin/zebrel-model calibrate --table tables.txt --divide 12
```

`step`, and `all` with it, write the step trajectory to the file that `--out` names, and refuse
to run without one. A few options serve experiments on the loop: `--kp` and `--ki` write the KP
and KI words before the sweep's warm restarts, `--gain-scale` replaces the measured gain scale in
register 11 (the field in 1.7, so 128 is 1.0), and `--arbiter-sigma-ps` and
`--frequency-sigma-pct` change the mismatch draws of the mesh scenarios.

`build/bin/zebrel-model --help` lists the options. The rebuild verilates the logic again
whenever a file in `rtl/` changes.

## Scenarios

Each scenario prints `name = value` lines on stdout and its progress on stderr, and stops at a
count of reference cycles, never at a time.

| Scenario | What it runs | Main figures |
|---|---|---|
| step | one node from a warm start (given codes and fraction, or the table's band nearest mid-scale) with the given error on the first counted pair; writes the error a - b of 40 pairs as `pair INDEX TIME_S ERROR_S` records and the pair a correction first reaches as `reach FIRST_PAIR LATENCY_CYCLES` | step_first_pair_ps, step_latency_cycles, step_first_reachable_pair, step_trajectory |
| cold | cold starts at N = 9, 12 and 15 with the target slid over one coarse step in 8 places, and one target no band reaches | cold_N*_lock_us, cold_cal_fail, fine_per_coarse_error_codes, cold_unreachable_cal_fail |
| mesh2 | seeded 2x2 two-step starts to bidirectional lock, then a restart of one node chosen by the seed and the return to bidirectional lock | mesh_good_starts, mesh_good_two_step_starts, mesh_good_restarts, mesh_restart_neighbour_lol, mesh_slowest_start_cycles, mesh_slowest_return_cycles, mesh_reference_restarts, mesh_slowest_reference_return_cycles, mesh_miss |
| relock | one node locked, then a 5 ns reference phase step | relock_us, relock_lol |
| mesh4 | 4x4 starts to bidirectional lock from 8 seeds (`--mesh4-seeds`), each followed by 1024 cycles in which every DCO edge of a node is paired with the nearest edge of each neighbour | mesh4_neighbour_error_ps of the worst seed, with the largest mean and spread of a pair in it; each seed's figure on stderr |
| margins | the linearised loop at each N (fine step at the operating point, TDC LSB, gains with the logic's own gain scale, the latency probed in lock at that N, the DCO held over each cycle) and the modes of the 2x2 and 4x4 for both weight sets, at the measured gain scale and one register step either side | margin_*_least_deg, margin_least_step_down_deg, margin_least_step_up_deg, margin_least_step_move_deg, margin_gain_scale_step, margin_N*_gain_scale, margin_N*_latency_cycles |
| sweep | one node at N = 9 to 15 (or the one N of `--sweep-divide`) with the integrator fraction swept over one fine code in 16 steps, 1024 cycles settled and 1024 measured | sweep_worst_pp_ps over the 1024 cycles, sweep_short_worst_pp_ps over the worst 30 cycles, sweep_N*_mean_ps |
| drift | one node locked from cold while its DCO slows (up) or speeds up (down) by one fine code each 256 cycles, through a band change, from 4 hold offsets after lock in each direction | drift_up_K_excursion_ps and drift_down_K_excursion_ps of each run, drift_excursion_ps the worst of them, drift_lol set by any run |
| stopped | node (0,1) of a locked 2x2 stops with clk_fb low, then with clk_fb high, then restarts so that its links stay off while it starts again; node (1,1) takes it on N | stopped_lol, stopped_feeds_zero, and for each case (stopped_low, stopped_high, stopped_link) its _lol, _lol_cycles, _code_excursion_codes, _coarse_moved, _west_error_mean_ps and _feeds_zero |
| calibrate | one node's cold start at the N of `--divide`, not part of `all` | calibrate_register11, calibrate_gain_scale, calibrate_coarse, calibrate_fine, calibrate_lock_us |

The first counted pair of `step` is the first comparison that the logic acts on. The model finds
it by changing one comparison at a time and seeing whether the codes move. Until the filter
starts, the node runs on the held warm codes, so the DCO path up to that pair is that of a
preset run, and the reference edge of that pair alone is moved to give the wanted error. The
reference is first brought onto the held clock as the pairs start to count, because with a and b
near half a period apart the detector's result settles after the capture and the inputs strobe
twice a cycle, and the first counted pair would move with the reference.

The latency from comparison to code is probed the same way: one comparison is turned into a
saturated error of the other sign, and the latency is the time from its a edge to the first code
that differs from the unchanged run, in reference periods. `step` probes its first counted pair in
the moved run and writes what it reaches as the trajectory's reach record. The comparison with the
transistor loop starts its window at that pair, because no model can get the pairs before it
wrong. `margins` probes the 17th comparison after a cold start at each N has locked and held lock for
64 cycles, and takes that latency into the loop. It lies between 2.45 and 2.62 cycles, set by the high phase of clk_fb
at each N.

Register 11 holds one rounding of the logic's gain-scale quotient, so the other rounding is one of
its neighbours, and the model cannot see which. `margins` prints the least margin with every N's
gain scale one register step down and one step up, and the larger of the two moves as
margin_least_step_move_deg.

`mesh2` counts a start good when the 2x2 reaches bidirectional lock within the budget with no lol
or cal_fail, and a restart good when it comes back the same way. A lol on a node that weighs the
restarted node is the flag doing its job while that node's links are off, so it is only counted in
mesh_restart_neighbour_lol. The slowest start is counted in cycles of the run, which begins with
the reset and the start writes, the slowest return from the restart write, and the node restarted
is drawn from the seed, so mesh_reference_restarts tells how many of the restarts hit the
reference node (0,0) and mesh_slowest_reference_return_cycles is the slowest of those. Each miss
is printed on its own line as `mesh_miss = seed S, start: REASON, cycle C` or `mesh_miss = seed S,
restart of (R,C): REASON, RETURN, cycle C`. REASON is the flag and node, or no bidirectional lock
within the budget with the locked and bidirectional flags of every node. After a restart that
missed the budget the scenario runs on for one more budget and RETURN tells when the mesh came
back (back after N cycles against the budget of 12000, or not back within 24000 cycles); after a
flag it reads no return counted after a flag.

Budgets, in reference cycles: 12000 for a cold start to lock and for each 2x2 phase, 40000 for
the 4x4, 4096 for the relock. A bidirectional lock counts once every node has been locked, with
the bidirectional set in use on every neighbour-mode node, for 256 cycles. In `stopped`, lol
must rise within 16 cycles of the stop, and the fine code must stay within 4 codes with the
coarse code still and channel W within 50 ps of zero on average, over 512 cycles after each of the
three stops. The restart (stopped_link) writes CTRL with a cold restart to (0,1), whose links go
off within a few cycles and stay off through its band search.

The sweep also prints, for each N, the mean detector error a - b over the window of the fraction
where it is largest in magnitude (sweep_N*_mean_ps, with its sign), because the loop bench sets
its fraction by offsetting the reference and the static error moves with it. `calibrate` prints
the register 11 word that the node's own cold start measured, as an integer, with the coarse and
fine codes read once it has locked, so that the loop bench can start from them.

The sweep reads the time-interval error of every DCO edge against one least-squares line over
the 1024 measured cycles. The transistor loop bench reads it over 0.6 us, so the sweep also
slides a window of 30 reference cycles over the same edges, one cycle at a time, each window
with its own line, and prints the worst. The 4x4 error is read between the DCO edges of neighbours, because the routers take the
DCO's clock and the phases drift apart between divided edges; the divided-edge figure is printed
beside it as mesh4_clk_fb_error_ps. A sweep run that is not locked through its window, or raises
lol, is reported on stderr with its band changes, its largest detector error and its STATUS.

## Known misses

This is a fault that the model shows, and it stays listed until fixed.

- A restart of any node that another node follows raises lol on that node, because the
  follower's weighted channel stops while the restarted node keeps its links off. The follower
  holds its codes and its own links and locks again once the link returns, so the lol does not
  spread further (failure notes "A restarted node raises lol on its downstream neighbour" and
  "Followers left outside the pull-in range after a restart at ff", design review S3).

## Not modelled

The model has no noise: random jitter, supply and temperature effects other than the scripted
drift are not in it, so the random jitter estimate is not made here. Detector metastability is
not modelled beyond the switching point and its offset.
