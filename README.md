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

mux_a takes clk_fb on both inputs with the same select as mux_b, so inputs a and b pass the same
leg in either mode. The detector's toggle flips at every rising edge of b, and the logic flags the
channel as stopped when the toggle stops. zebrel_core holds one node with its channel N.
zebrel_decap decouples the node's supply.

## Results

The table gives every row of the specification and the project's own model rows at tt, ss and ff.
Block figures come from the schematics, simulated with junction areas and estimated wire loads.
Model figures come from the event-driven loop model around the Verilated logic, with tables fitted
from the schematics at the corner. No block is drawn yet, so no figure comes from an extracted
layout. Every figure below comes from the sign-off run of revision fd78396 (`.ci/run` on a clean
clone), in which each bench ran at each corner with the sign-off command's own netlists and fitted
its own model tables.

| Row | Limit | tt | ss | ff | Run, netlist | Status |
|---|---|---|---|---|---|---|
| dco_range_low, lowest DCO frequency | at most 450 MHz | 285.26 | 222.12 | 369.2 | bench dco, schematic | met |
| dco_range_high, highest DCO frequency | at least 750 MHz | 1123.73 | 862.08 | 1462.7 | bench dco, schematic | met |
| dco_band_overlap, least band overlap | at least 1% | 55.42 | 41.27 | 74.14 | bench dco, schematic | met |
| dco_coarse_monotonic, least single coarse step | at least 0 MHz | 12.16 | 9.39 | 15.78 | bench dco_steps, schematic | met |
| dco_fine_monotonic, least single fine step | at least 0 MHz | 0.320 | 0.131 | 0.515 | bench dco_steps, schematic | met |
| retime_setup_slack | at least 0 ps | 251.6 | 113.8 | 347.8 | bench divider, schematic | met |
| retime_hold_slack | at least 0 ps | 490.7 | 631.3 | 388.7 | bench divider, schematic | met |
| clk_fb_min_phase | at least 40% | 40.20 | 40.28 | 40.17 | bench divider, schematic | met |
| clk_fb_phase_table, mismatches | 0 | 0 | 0 | 0 | bench divider, schematic | met |
| lock_typical, lock_corners | 1 | 1 | 1 | 1 | bench loop, step and settling runs | met |
| static_phase_error | within ±50 ps | -0.29 | 0.88 | -0.55 | bench loop, settling run | met |
| ref_spur at 600 MHz | at most -33 dBc | -63.8 | -73.0 | -61.9 | bench loop, settling run | met |
| limit_cycle_jitter, peak to peak | at most 45 ps | 31.0 | 29.7 | 32.3 | bench loop, settling run | met |
| model_agreement | at most 20% | 9.5 | 8.7 | 7.0 | bench loop, step run on transistors against the model | met |
| mesh_start, good 2x2 starts of 500 | at least 498 | 500 | 500 | 498 | bench model | met, no margin at ff |
| relock (stretch) | at most 5 us | 3.65 | 3.57 | 3.47 | bench model | met |
| mesh_neighbour_error (stretch) | at most 60 ps | 73.1 | 94.7 | 53.1 | bench model | not met at tt and ss, gates nothing |
| model_phase_margin, least over every mode | at least 45 deg | 52.9 | 55.0 | 45.8 | bench model | met, 0.8 deg of margin at ff |
| model_limit_cycle_sweep, worst | at most 45 ps | 37.7 | 36.7 | 42.5 | bench model | met |
| model_band_change_excursion | at most 50 ps | 20.4 | 18.6 | 27.4 | bench model | met |
| model_band_change_lol | 0 | 0 | 0 | 0 | bench model | met |
| model_stopped_neighbour_lol, _zero | 1, 1 | 1, 1 | 1, 1 | 1, 1 | bench model | met |
| model_fine_per_coarse_error (stretch) | within ±6 codes | 4.75 | 3.51 | -5.48 | bench model | met |
| logic_bench failures | 0 | 0 | | | bench logic (475 checks and the Icarus reset test) | met |
| power at 600 MHz | at most 22 mW | | | | power bench not built | pending |
| arbiter_offset, 3 sigma | within ±20 ps | | | | arbiter not drawn | pending |
| random_jitter (estimate) | at most 15 ps rms | | | | no noise in the model yet | pending |
| logic setup and hold slack | at least 0 ns | +0.133 setup (ss_100C_1v60), +0.197 hold (ff_n40C_1v95) | | | `make flow-place`, placement only | pending, not routed |
| logic route and antenna violations | 0 | | | | routing not built | pending |

The loop bench follows the specification's two-run method, because a whole 3.5 us loop on
transistors takes about an hour of CPU a corner. The step run has every block on transistors and
the logic in d_cosim, with the DCO's units that hold one enable level through the run merged in
parallel (checked to the run's end). It starts 300 ps late with the fitted codes and the register
11 that the node's own cold start would measure, and runs 40 counted comparisons: lock entry, the
TDC count and the sign of the correction are checked, and the model runs from the same start for
the agreement figure. The settling run lasts 3.5 us from the same start with every analog block a
behavioural stand-in fitted at the corner, and gives the lock judgement with its settling test,
the static error, the spur and the limit cycle (time-interval error of clk_out). Its detector is
behavioural too, because with the transistor detector that run took 1192 s of CPU at tt. The lock
transient of the tt step run is in doc/plots/lock_transient.png (`make lock-plot`), and the DCO's
tuning curves at tt in doc/plots/dco_tuning.png (`make dco-plot`). The model bench fits its tables
with the oscillator loaded by the divider, the retime and the logic's clock loads as in the loop,
and with every fine code within 4 of the 600 MHz code measured over one whole clk_fb cycle
(bench/model/README.md). `make model-cases` writes the same tables into tests/cases/model/ from
`bench/local`, whose ss and ff headers use the nominal resistor and capacitor corners, so the
committed tables differ slightly from the sign-off run's at ss and ff. `make loop-corners` keeps
the whole 3.5 us run on transistors at each corner, with its results in bench/loop/README.md.

Two rows sit near their limits at ff. mesh_start reads 498, the limit, because after a restart of
the reference node a follower can slip for good (`signoff/pending`, mesh_restart_followers), and
the least phase margin reads 45.8 degrees against 45.

## Commands

Build everything and run the closed transistor loop at the typical corner (the step run and the
hold run at N = 12, with their figures in build/loop/tt-n12/loop.out):

```
make loop-tt
```

Run the tests (unit tests of the measurements and the logic, lint and synthesis of the logic, then
the sign-off command on every configuration in `signoff/`, then the list of what is not met yet):

```
make test
```

The benches of one sign-off run share a run cache of ngspice runs (build/run-cache, which
`make test` empties; see bench/model/README.md), so the loop and model benches fit each corner's
model tables once between them. `.ci/run` on a clean clone of revision a59af99, on this 8-core
machine with nothing else running, ended in `SIGNOFF OPEN` (exit 0) after 33.6 minutes of wall
time and 162.6 minutes of CPU (9631 s user, 124 s system, from /usr/bin/time): 1444 s for the spec
stage, set by the ff loop bench (its whole fit, then a step run of 865 s of CPU), and 373 s for the
planted faults.

Run one bench of the sign-off configuration at one corner while you work on it:

```
signoff sim signoff/zebrel.toml BENCH --corner tt
```

The benches are dco, dco_steps, divider, loop, model and logic. `CORNER=tt|ss|ff` (tt by default) sets
the corner of model-fit, model-fit-check, model-bench, loop, loop-standin, loop-swaps, core-timed,
lock-plot and detector-stopped. Every target writes under `build/`, except the plots and
`make model-cases`.

| Target | What it runs |
|---|---|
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
| `make loop` | the step and hold runs at `LOOP_CORNER` and `LOOP_DIVIDE` (default `CORNER` and 12) |
| `make loop-tt` | the same at tt and N = 12 |
| `make loop-corners` | the whole 3.5 us transistor loop at tt, ss and ff (`loop-corner-tt` and so on for one), recorded in build/loop-corners, a failed run too |
| `make lock-plot` | doc/plots/lock_transient.png from the step run, running it if it is missing |
| `make loop-standin` | the closed loop with behavioural stand-ins around the real logic |
| `make loop-swaps` | the stand-in loop, swapped to transistors one block at a time |
| `make core-timed` | 200 ns of zebrel_core with d_cosim, timed, with its device count |
| `make dco-tt`, `make dco-corners` | DCO tuning table at tt, or at tt, ss and ff |
| `make dco-plot` | the tt DCO bench, then doc/plots/dco_tuning.png |
| `make divider-tt`, `-ss`, `-ff`, `-ss_cold`, `-ff_hot` | divider duty, division ratio and retime slack at one corner |
| `make schmitt-tt` | reference receiver thresholds at tt |
| `make detector-tt`, `-ss`, `-ff` | detector transfer, TDC LSB and arbiter switching point at one corner |
| `make detector-stopped-tt`, `-ss`, `-ff`, `make detector-stopped` | detector with its b input stopped low and high |
| `make pending` | prints signoff/pending |

The DCO's single-step bench runs only through the sign-off command, as the bench dco_steps.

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
| CMake, a C++17 compiler | the measurements, the model and the logic bench |
| FFTW, GoogleTest, Eigen | the measurements, the unit tests and the model |

`.ci/run` installs the Debian packages (CMake, g++, Eigen, FFTW, GoogleTest, pkg-config and
Python 3) and checks that ngspice, Verilator, Icarus Verilog, Yosys and `signoff` are on the path.
The plot targets need a Python with matplotlib (`PLOT_PYTHON`, /usr/bin/python3 by default).
