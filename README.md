# Zebrel clock node

Zebrel is a clock node for the fabric clock of a network on chip, in SKY130 at 1.8 V (1.71 to
1.89 V, -40 to 125 C). Every tile of the mesh holds one node. The node is an all-digital PLL that
multiplies a 50 MHz reference by N = 9 to 15 (450 to 750 MHz). Its detector compares the node's
divided clock with the reference or with a neighbour's divided clock, so adjacent routers share a
clock with little skew. The loop bandwidth is about 1 MHz, and the logic runs at the reference
rate.

The analog blocks are hand-written SPICE subcircuits on the kit's devices, in `spice/`. The logic
is synthesisable SystemVerilog, in `rtl/`, and is co-simulated with the transistors through
ngspice's d_cosim and Verilator. The event-driven loop model, in `model/`, runs the same logic,
Verilated, around tables fitted from the blocks. The loop measurements are C++, in `src/`. The
design guide "Zebrel node design" describes the loop, the clock domains and the start-up, and the
guide "Logic registers and start-up" the register map.

## Block diagram

```
 ref_in --> [zebrel_schmitt] --> ref_clk ------------------------> registers, sequencer, band search (ref_clk)
                                    |
                                    v in1
 nbr_n ---------------------> in0 [zebrel_mux b] -> b --+
                                  sel = ref_node         [zebrel_detector: arbiter + TDC] -> bb, t[7:0], toggle
 clk_fb ------------> in0, in1 [zebrel_mux a] -> a -----+                                          |
                                  sel = ref_node                                                    v
                           capture, decode, combiner, PI, sigma-delta, coarse and fine decoders (clk_fb)
                                                                                                    |
 [zebrel_dco: 5-stage ring, 63 coarse + 63 fine tristate units] <------ coarse and fine enables ----+
      |
      +--> [zebrel_outbuf] --> clk_out --> 200 fF local tree --> tree_fb --+-------------------------+
                                                                            |                         | falling edge
                                                                            v                         v
                         [zebrel_divider: three div 2/3 cells, halving stage] --> div_out --> [zebrel_retime] --> clk_fb
                                     |
                                     +--> clk_half --> band counter (clk_half)
```

Supply pins:

```
 vdd_dco --+-- [zebrel_dco] [zebrel_outbuf]                       ring and tree driver
           +-- [zebrel_decap_dco] 100 pF behind 3 ohm             package resonance damped to Q 0.78
 vdd ------+-- logic, [zebrel_schmitt], [zebrel_mux] x2, [zebrel_detector], [zebrel_divider], [zebrel_retime]
           +-- [zebrel_decap] 300 pF                              package resonance at 290 MHz, below the band
 vss ------ common to both
```

mux_a takes clk_fb on both inputs with the same select as mux_b, so inputs a and b pass the same
leg in either mode. The detector's toggle flips at every rising edge of b, and the logic flags the
channel as stopped when the toggle stops. zebrel_core holds one node with its channel N. The ring
and its output buffer have their own supply pin, vdd_dco, because the ring's frequency moves by
about 0.6 GHz/V with its supply, and the logic's clock current flows through vdd. doc/supply.md
gives both pins' decoupling and the supply sensitivities. The arbiter is the one drawn block
(layout/zebrel_arbiter.py, `make layout`); every bench simulates its extracted netlist.

## Results

The table gives every row of the specification and the project's own model rows at tt, ss and ff.
Block figures come from the schematics, simulated with junction areas and estimated wire loads.
Model figures come from the event-driven loop model around the Verilated logic, with tables fitted
from the schematics at the corner. No block is drawn yet, so no figure comes from an extracted
layout. Every figure below comes from the sign-off run of revision fdbd1f6 (`.ci/run` on a clean
clone), in which each bench ran at each corner with the sign-off command's own netlists and fitted
its own model tables. The arbiter rows come from the sign-off run of revision 90e60dd on the
extracted arbiter. In that run the model bench, with the split supply and the extracted arbiter,
read mesh_start 500, 499 and 500, the least phase margin 53.04, 54.09 and 45.22 deg, the worst
limit-cycle sweep 40.30, 34.53 and 46.53 ps (not met at ff) and the band change excursion 65.42,
109.09 and 35.28 ps at tt, ss and ff. Its loop bench read locked 1, 0 and 1 (the ss step run
missed its lock entry again), static phase error -0.417, -0.632 and 2.422 ps, reference spur
-51.57, -64.65 and -58.52 dBc, limit cycle 30.84, 26.24 and 26.07 ps, and model agreement 11.45,
9.05 and 28.66% (not met at ff), with vdd and vdd_dco each through 1 ohm and 1 nH and the logic's
clock charge on vdd. The other rows below keep the figures of revision fdbd1f6.

| Row | Limit | tt | ss | ff | Run, netlist | Status |
|---|---|---|---|---|---|---|
| dco_range_low, lowest DCO frequency | at most 450 MHz | 285.27 | 222.07 | 369.18 | bench dco, schematic | met |
| dco_range_high, highest DCO frequency | at least 750 MHz | 1122.46 | 861.83 | 1460.71 | bench dco, schematic | met |
| dco_band_overlap, least band overlap | at least 1% | 54.92 | 40.66 | 75.96 | bench dco, schematic | met |
| dco_coarse_monotonic, least single coarse step | at least 0 MHz | 12.11 | 9.30 | 16.04 | bench dco_steps, schematic | met |
| dco_fine_monotonic, least single fine step | at least 0 MHz | 0.368 | 0.236 | 0.531 | bench dco_steps, schematic | met |
| retime_setup_slack | at least 0 ps | 251.6 | 112.9 | 346.9 | bench divider, schematic | met |
| retime_hold_slack | at least 0 ps | 489.7 | 631.5 | 388.9 | bench divider, schematic | met |
| clk_fb_min_phase | at least 40% | 40.22 | 40.28 | 40.17 | bench divider, schematic | met |
| clk_fb_phase_table, mismatches | 0 | 0 | 0 | 0 | bench divider, schematic | met |
| lock_typical, lock_corners | 1 | 1 | 0 | 1 | bench loop, step and settling runs, schematic | not met at ss: the step run's lock entry reads -101.27 ps against 100 |
| static_phase_error | within ±50 ps | -0.49 | -0.90 | 0.99 | bench loop, settling run | met |
| ref_spur at 600 MHz | at most -33 dBc | -58.5 (step run) | -60.9 (step run) | -51.0 (settling run) | bench loop, the worse of both runs | met |
| limit_cycle_jitter, peak to peak | at most 45 ps | 32.9 | 27.0 | 33.1 | bench loop, settling run | met |
| model_agreement | at most 20% | 7.3 | 10.2 | 20.8 | bench loop, step run on transistors against the model, from pair 3 | not met at ff |
| mesh_start, good 2x2 starts of 500 | at least 498 | 500 | 500 | 500 | bench model | met |
| relock (stretch) | at most 5 us | 3.745 | 3.665 | 3.685 | bench model | met |
| mesh_neighbour_error (stretch), worst of 8 seeds | at most 60 ps | 76.6 | 94.2 | 49.6 | bench model | not met at tt and ss, gates nothing |
| model_phase_margin, least over every mode | at least 45 deg | 52.67 | 54.21 | 50.35 | bench model | met |
| model_limit_cycle_sweep, worst | at most 45 ps | 36.21 | 34.14 | 43.70 | bench model | met, 1.3 ps of margin at ff (N = 9) |
| model_band_change_excursion, worst of both directions and 4 offsets | at most 50 ps | 45.95 | 104.74 | 36.03 | bench model | not met at ss |
| model_band_change_lol | 0 | 0 | 0 | 0 | bench model | met |
| model_stopped_neighbour_lol, _zero | 1, 1 | 1, 1 | 1, 1 | 1, 1 | bench model | met |
| model_fine_per_coarse_error (stretch) | within ±6 codes | -3.52 | -4.97 | -6.55 | bench model | not met at ff, gates nothing |
| model_scenarios_run, failures | 0 | 0 | 0 | 0 | bench model | met |
| logic_bench failures | 0 | 0 | | | bench logic (602 checks around typed tables, and the Icarus reset test) | met |
| power at 600 MHz | at most 22 mW | | | | power bench not built | pending |
| arbiter_offset, mean ± 3 sigma of 30 samples, reference mode | within ±20 ps | -26.86 to 26.78 | -38.91 to 39.43 | -19.85 to 19.39 | bench arbiter, extracted arbiter, sign-off run of revision 90e60dd | not met at tt and ss |
| arbiter_offset_neighbour, the same in neighbour mode | within ±20 ps | -28.26 to 29.97 | -40.08 to 42.66 | -20.64 to 21.76 | bench arbiter, extracted arbiter, same run | not met |
| arbiter_decision, later input edge to bb | at most 4 ns | | 2.32 (worst) | | signoff/arbiter.toml, extracted arbiter, same run | met, with DRC zero and LVS matched |
| random_jitter (estimate) | at most 15 ps rms | | | | no noise in the model yet | pending |
| logic setup and hold slack | at least 0 ns | | | | no flow bench yet; `make flow-place` reads +0.893 ns setup (ss_100C_1v60) and +0.197 ns hold (ff_n40C_1v95) after placement, run build/runs/flow-band | pending, not routed |
| logic route and antenna violations | 0 | | | | routing not built | pending |

Every unmet row is listed with its reason in `signoff/pending`, and the failure notes in
doc/failures give the analysis of each.

The loop bench follows the specification's two-run method, because a whole 3.5 us loop on
transistors takes 30 to 45 minutes of CPU a corner. Its step run has every block on transistors
and the logic in d_cosim (the DCO's units that hold one enable level merged), starts 300 ps late
with the fitted codes and the register 11 of the node's own cold start, and runs 40 counted
comparisons: lock entry, the TDC count and the sign of the first correction are checked, the model
runs from the same start for the agreement figure, and the spur is read over its last 0.4 us. Its
settling run has behavioural stand-ins fitted at the corner for the oscillator, output buffer,
divider and retime alone, with the receiver, muxes and detector on transistors and the logic's
loads. It starts at the loop's own lock point, at the worst integrator fraction of the model's
sweep at N = 12 (set by offsetting the reference by a few kHz to tens of kHz), and gives the lock
judgement with its settling test, the count and bb of every comparison of its window against the
fitted detector, the static error, the spur and the limit cycle. The design guide "Zebrel node
design", section Verification of the loop, describes both runs. The whole 3.5 us transistor runs
of `make loop-corners` are kept outside the sign-off run, with their figures and the loop's lock
time in doc/loop_whole_runs.md. The lock transient of the tt step run is in
doc/plots/lock_transient.png (`make lock-plot`), and the DCO's tuning curves at tt in
doc/plots/dco_tuning.png (`make dco-plot`).

The model bench fits its tables at its own corner with the oscillator loaded by the divider, the
retime and the logic's clock loads as in the loop (bench/model/README.md). `make model-cases`
writes the same tables into tests/cases/model/ from `bench/local`, which writes the sign-off
command's header for the corner. No bench reads another bench's results, and none keeps a cache.

## Commands

Build everything and run the closed transistor loop at the typical corner (the step run and the
settling run at N = 12, with their figures in build/loop/tt-n12/loop.out):

```
make loop-tt
```

Run the tests (unit tests of the measurements and the logic, lint and synthesis of the logic, then
the sign-off command on every configuration in `signoff/`, then the list of what is not met yet):

```
make test
```

Each bench prints the CPU it used (`bench_cpu_s`), and no bench reads another bench's results.
`.ci/run` on a clean clone of revision ab03bfa, on this 8-core machine with nothing else running,
ended in `SIGNOFF OPEN` (exit 0) after 33.1 minutes of wall time and 197.4 minutes of CPU (11547 s
user, 299 s system, from /usr/bin/time): 1200 s for the spec stage and 569 s for the four planted
faults. Earlier runs of unchanged benches differed by up to 13% in CPU (170.4 and 191.9 minutes),
which is more than this run's 22.6 minutes of margin to the 220-minute budget.
doc/ci_budget.md gives the CPU of every bench and the estimate for the benches still to come.

Run one bench of the sign-off configuration at one corner while you work on it:

```
signoff sim signoff/zebrel.toml BENCH --corner tt
```

The benches are dco, dco_steps, divider, arbiter, loop, model and logic. signoff/arbiter.toml signs
off the drawn arbiter alone (DRC, LVS, extraction and its decision time). `CORNER=tt|ss|ff` (tt by default)
sets the corner of model-fit, model-fit-check, model-bench, loop, loop-fine-step, lock-plot and
detector-stopped. Every target writes under `build/`, except the plots, `make model-cases` and
`make loop-corners`, which also writes doc/loop_whole_runs.md.

| Target | What it runs |
|---|---|
| `make deps` | installs the Debian packages that are missing and checks the EDA tools; `make build` and so every other target depends on it |
| `make build` | everything that CMake builds: the loop measurements and their tool, the loop model, the logic bench and the unit tests |
| `make measure-test` | every CMake unit test (measurements and model) |
| `make rtl-test` | the Icarus testbenches of the logic, the reset test included |
| `make rtl-lint`, `make rtl-synth` | Verilator lint of the logic and the d_cosim wrapper, Yosys synthesis with no latch allowed |
| `make rtl-cosim` | builds the d_cosim library of the logic and checks it in ngspice |
| `make model-build`, `make model-test` | the loop model (`build/bin/zebrel-model`) and its tests alone |
| `make model-fit` | fits the model tables at `CORNER` into build/model-fit/CORNER/tables.txt |
| `make model-fit-check` | the fit with every coarse code measured, and how well the sparse codes interpolate |
| `make model-cases` | refits tt, ss and ff into tests/cases/model/tables_CORNER.txt |
| `make model-bench` | fits at `CORNER` and runs the model's scenarios, as the sign-off command does |
| `make logic-bench` | the logic bench around the model, then the reset test |
| `make flow-place` | the logic through the stock OpenROAD flow to placement, slack at ss_100C_1v60 and ff_n40C_1v95 |
| `make loop` | the loop bench (step and settling runs) at `LOOP_CORNER` and `LOOP_DIVIDE` (default `CORNER` and 12) |
| `make loop-tt` | the same at tt and N = 12 |
| `make loop-fine-step` | the settling run at its usual step and at an 8 ps step with the default reltol, side by side |
| `make loop-corners` | the whole 3.5 us transistor loop at tt, ss and ff with N = 12 and at tt with N = 9 and 15 (`make loop-whole-CORNER-nN` for one), recorded in doc/loop_whole_runs.md, a failed run too |
| `make lock-plot` | doc/plots/lock_transient.png from the step run, running it if it is missing |
| `make dco-tt`, `make dco-corners`, `make dco-steps` | DCO range at tt or at tt, ss and ff, and its single-step bench |
| `make dco-plot` | the tt DCO bench, then doc/plots/dco_tuning.png |
| `make divider-tt`, `-ss`, `-ff`, `-ss_cold`, `-ff_hot` | divider duty, division ratio and retime slack at one corner or crossing |
| `make schmitt-tt` | reference receiver thresholds at tt |
| `make detector-tt`, `-ss`, `-ff` | detector transfer, TDC LSB and arbiter switching point at one corner |
| `make detector-stopped-tt`, `-ss`, `-ff`, `make detector-stopped` | detector with its b input stopped low and high |
| `make crossings` | the DCO range and detector benches at the four crossings of the corners, recorded in doc/crossings.md |
| `make layout` | draws the arbiter into build/layout/zebrel_arbiter.gds (`make build` runs it) |
| `make layout-plot` | doc/plots/arbiter_layout.png from the GDS |
| `make arbiter-offset` | bisects the extracted arbiter's switching point at `CORNER`, without mismatch |
| `make supply-impedance` | the AC run of each supply pin with its package and decap (doc/supply.md) |
| `make logic-flops` | counts the synthesised logic's flops on each clock into bench/loop/logic_flops.spice |
| `make pending` | prints signoff/pending |

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification
from the project's benches. Only a run whose last line reads `SIGNOFF PASS` is signed off. A run
that ends in `SIGNOFF OPEN` has failures that are all listed in `signoff/pending`, and is not
signed off. `SIGNOFF FAIL` and `SIGNOFF ERROR` are failures, and `SIGNOFF PARTIAL` marks a run
that left checks out. While `signoff/pending` lists anything, no run is signed off, and
`make test` prints the pending list at its end.

The project also needs these tools:

| Tool | Used for |
|---|---|
| ngspice 45 with d_cosim | every circuit bench and the transistor loop |
| Verilator | the d_cosim library of the logic, the loop model and the lint |
| Icarus Verilog | the logic testbenches and the reset test |
| Yosys | synthesis of the logic |
| OpenROAD with OpenROAD-flow-scripts (`FLOW_HOME`) | `make flow-place` only |
| KLayout's Python module (`PYTHON_EXE`) | the arbiter's drawing script and its picture |
| Magic, Netgen and KLayout, through `signoff` | DRC, LVS and extraction of the arbiter |
| CMake, a C++17 compiler | the measurements, the model and the logic bench |
| FFTW, GoogleTest, Eigen | the measurements, the unit tests and the model |

`make deps`, which `make build`, `make loop-tt`, `make test` and `.ci/run` all run first, installs
the Debian packages (CMake, g++, make, Eigen, FFTW, GoogleTest, pkg-config, Python 3 and
matplotlib) that are missing and checks that ngspice, Verilator, Icarus Verilog, Yosys and
`signoff` are on the path and that the Python in `PYTHON_EXE` has the klayout module.
The plot targets need a Python with matplotlib (`PLOT_PYTHON`, /usr/bin/python3 by default).
