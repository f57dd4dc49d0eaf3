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

RESULTS_TABLE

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
signed off. It also needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, CMake and a
C++17 compiler, FFTW and GoogleTest. `.ci/run` installs the Debian packages.

Other make targets:

| Target | What it runs |
|---|---|
| `make dco-tt`, `make dco-corners` | DCO tuning table at one or all corners |
| `make divider-tt`, `make schmitt-tt` | divider duty and division ratio, receiver thresholds |
| `make detector-tt` | detector transfer, TDC LSB and arbiter switching point |
| `make loop-standin` | closed loop with behavioural stand-ins around the real logic |
| `make loop-swaps` | the stand-in loop, swapped to transistors one block at a time |
| `make core-timed` | 200 ns of zebrel_core with d_cosim, timed, with its device count |
| `make rtl-test`, `make rtl-lint`, `make rtl-synth` | logic tests, lint and synthesis |
| `make measure-test` | unit tests of the loop measurements |
