# Zebrel clock node

Zebrel is a clock node for the fabric clock of a network on chip, in SKY130 at 1.8 V (1.71 to
1.89 V, -40 to 125 C). Every tile of the mesh holds one node. The node is an all-digital PLL that
multiplies a 50 MHz reference by N = 9 to 15 (450 to 750 MHz). Its detector compares the node's
divided clock with the reference or with a neighbour's divided clock, so adjacent routers share a
clock with little skew. The loop bandwidth is about 1 MHz, and the logic runs at the reference
rate.

The analog blocks are hand-written SPICE subcircuits on the kit's devices, in `spice/`. The logic
is synthesisable SystemVerilog, in `rtl/`, and is co-simulated with the transistors through
ngspice's d_cosim and Verilator. The loop measurements are C++, in `src/`.

## Block diagram

```
 ref_in --> [zebrel_schmitt] --> ref_clk -----------------------------> registers, coarse code (ref_clk)
                                    |
 nbr_n ------------------------> [zebrel_mux] -> b --+
                                                     [zebrel_detector: arbiter + TDC] -> bb, t[7:0]
 clk_fb -----------------------> [zebrel_mux] -> a --+                                      |
                                                                                            v
                                         capture, decode, combiner, PI, sigma-delta, fine code (clk_fb)
                                                                                            |
 [zebrel_dco: 5-stage ring, 63 coarse + 63 fine tristate units] <-- coarse and fine enables -+
      |
      +--> [zebrel_outbuf] --> clk_out --> 200 fF local tree --> tree_fb
                                                                   |
             [zebrel_divider: three div 2/3 cells, halving stage] <+--> [zebrel_retime] --> clk_fb
                       |
                       +--> clk_half (band counter)
```

zebrel_core holds one node with its channel N. zebrel_decap decouples the node's supply.

## Results

Every figure below comes from one `signoff run signoff/zebrel.toml` on a clean clone (the CI run
of the commit that closed the loop), with each block simulated from its schematic with junction
areas and estimated wire loads. No block is drawn yet and the loop model is not built yet, so no
figure comes from an extracted layout or from the model.

| Row | Limit | tt | ss | ff | Run, netlist | Status |
|---|---|---|---|---|---|---|
| dco_range_low, lowest DCO frequency | at most 450 MHz | 285.3 | 222.3 | 369.2 | bench dco, schematic | met |
| dco_range_high, highest DCO frequency | at least 750 MHz | 1124.2 | 862.5 | 1461.8 | bench dco, schematic | met |
| dco_band_overlap, least band overlap | at least 1% | 54.8 | 41.7 | 74.4 | bench dco, schematic | met |
| lock_typical, transistor loop locks at tt | 1 | 1 | | | bench loop, schematic | met |
| lock_corners, transistor loop locks | 1 | 1 | 1 | 1 | bench loop, schematic | met |
| static_phase_error | within ±50 ps | 0.26 | -1.82 | 2.06 | bench loop, schematic | met |
| ref_spur at 600 MHz | at most -33 dBc | -63.4 | -69.4 | -61.7 | bench loop, schematic | met |
| limit_cycle_jitter, peak to peak | at most 45 ps | 23.5 | 44.98 | 33.7 | bench loop, schematic | met, no margin at ss |
| model_agreement | at most 20% | | | | loop model not built | pending |
| power at 600 MHz | at most 22 mW | | | | power bench not built | pending |
| arbiter_offset, 3 sigma | within ±20 ps | | | | arbiter not drawn | pending |
| random_jitter (estimate) | at most 15 ps rms | | | | loop model not built | pending |
| mesh_start, good 2x2 starts | at least 498 of 500 | | | | loop model not built | pending |
| relock (stretch) | at most 5 us | | | | loop model not built | pending |
| mesh_neighbour_error (stretch) | at most 60 ps | | | | loop model not built | pending |
| logic_bench failures | 0 | | | | logic bench not built | pending |
| logic setup and hold slack, route and antenna violations | 0 ns, 0 | | | | flow script not built | pending |

The loop runs 3.5 us from a 300 ps start error with the band and fine code fitted at the corner,
and measures the last 1.5 us. The limit cycle is that of the sigma-delta loop, taken as the
time-interval error of clk_out. At tt the error came inside 100 ps after 9 comparisons (0.20 us)
and stayed there. Each corner's loop took 43 to 60 minutes of CPU. The lock transient at tt is
in doc/plots/lock_transient.png, and the DCO's tuning curves at tt in doc/plots/dco_tuning.png.

## Commands

Build everything and run the closed loop at the typical corner:

```
make loop-tt
```

Run the tests (unit tests of the measurements and the logic, then the sign-off command on every
configuration in `signoff/`, then the list of what is not met yet):

```
make test
```

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification
from the project's benches. Only a run whose last line reads `SIGNOFF PASS` is signed off. A run
that ends in `SIGNOFF OPEN` has failures that are all listed in `signoff/pending`, and is not
signed off. The current verdict is `SIGNOFF OPEN`, and `make test` prints the pending list at
its end. The project also needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, CMake and a
C++17 compiler, FFTW and GoogleTest. `.ci/run` installs the Debian packages.

Other make targets:

| Target | What it runs |
|---|---|
| `make dco-tt`, `make dco-corners` | DCO tuning table at one or all corners |
| `make divider-tt`, `make schmitt-tt` | divider duty and division ratio, receiver thresholds |
| `make detector-tt` | detector transfer, TDC LSB and arbiter switching point |
| `make detector-stopped` | detector with its b input stopped after three comparisons |
| `make loop-standin` | closed loop with behavioural stand-ins around the real logic |
| `make loop-swaps` | the stand-in loop, swapped to transistors one block at a time |
| `make core-timed` | 200 ns of zebrel_core with d_cosim, timed, with its device count |
| `make rtl-test`, `make rtl-lint`, `make rtl-synth` | logic tests, lint and synthesis |
| `make measure-test` | unit tests of the loop measurements |
