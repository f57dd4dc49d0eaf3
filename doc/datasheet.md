# Zebrel clock node datasheet

Zebrel is an all-digital PLL clock node for the fabric clock of a network on chip, in SKY130 at
1.8 V. It multiplies a 50 MHz reference by N = 9 to 15 and aligns its divided clock with the
reference or with its neighbours. A ring DCO with 63 coarse and 63 fine units drives the local
clock tree, a detector channel compares the divided clock with the reference or a neighbour's,
and the node logic filters the error, finds the band at start-up and reports lock. Every figure
below names the run that made it and says whether it comes from the schematic (blocks simulated
with junction areas and estimated wire loads), from the extracted layout or from the model (the
event-driven loop model around the Verilated logic, with tables fitted from the blocks). The
arbiter is the one drawn block (layout/zebrel_arbiter.py). Every bench of the sign-off run
simulates its netlist extracted by Magic with wiring capacitance, and every other block as its
schematic, so detector, loop and model figures come from the extracted arbiter with schematic
blocks around it.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.71 to 1.89 V, 1.8 V typical |
| Temperature | -40 to 125 C |
| Reference | 50 MHz, edges up to 3 ns |
| Output | 450 to 750 MHz into a 200 fF local tree |
| Division | N = 9 to 15 |

Corners: tt is 1.8 V and 27 C, ss is 1.71 V and 125 C with high resistance and capacitance, and ff
is 1.89 V and -40 C with low resistance and capacitance.

## Pins

The node is built from two parts, the analog core zebrel_core (one node with channel N) and the
logic zebrel_logic. zebrel_node, which adds channels W, S and E, is not built yet.

### zebrel_core

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V for the receiver, muxes, detector, divider, retime and the logic |
| vdd_dco | supply | 1.8 V for the ring and its output buffer alone; keep it quiet (see Integration notes) |
| vss | supply | ground of every block |
| ref_in | input | reference from the chip's reference net |
| ref_node | input | 1 routes the reference to input b of channel N, 0 routes nbr_n |
| nbr_n | input | clk_fb of the neighbour on channel N |
| dco_en | input | runs the DCO |
| p0, p1, p2 | input | division N = 8 + 4 p2 + 2 p1 + p0 |
| cen0 to cen62, cenb0 to cenb62 | input | coarse unit enables and their complements |
| fen0 to fen62, fenb0 to fenb62 | input | fine unit enables and their complements |
| clk_out | output | DCO clock into the local tree |
| tree_fb | input | far end of the local tree, clocks the divider and the retime flop |
| clk_fb | output | retimed divided clock, the logic clock and the clock sent to the neighbours |
| clk_half | output | divided clock halved, for the band counter |
| ref_clk | output | received reference |
| bb, t0 to t7, toggle | output | arbiter sign (1 when b leads), TDC taps and toggle of channel N |

### zebrel_logic

| Pin | Direction | Clock | Function |
|---|---|---|---|
| ref_clk | input | | received reference, 50 MHz |
| clk_fb | input | | loop clock |
| clk_half | input | | band counter clock |
| rst_n | input | asynchronous | reset, released in each domain after two clock edges |
| bb[3:0], toggle[3:0] | input | clk_fb | arbiter sign and toggle per channel, N in bit 0 |
| tdc_n, tdc_w, tdc_s, tdc_e [7:0] | input | clk_fb | TDC taps per channel |
| mesh_locked | input | asynchronous | AND of every node's locked, synchronised inside |
| addr[3:0], wdata[15:0], we | input | ref_clk | register bus |
| rdata[15:0] | output | ref_clk | read data, combinational from addr |
| coarse_en, coarse_enb, fine_en, fine_enb [62:0] | output | clk_fb | unit enables, to zebrel_core |
| div_p[2:0] | output | ref_clk | N - 8, changes only at a restart |
| dco_en | output | ref_clk | CTRL enable |
| ref_node | output | ref_clk | CTRL ref_node |
| locked, lol | output | ref_clk | lock and loss of lock, qualified by the band counter's progress |
| cal_fail, bad_write | output | ref_clk | start-up failure and refused write |
| link_en | output | clk_fb (falling edge) | 1 lets clk_fb out to the neighbours; low from reset or restart until the loop first locks |

Every reset value is a parameter of zebrel_logic (ENABLE, REF_NODE, MODE, WARM_START, DIVIDE,
WEIGHT_UNI, WEIGHT_BI, KP, KI, KP_BI, KI_BI, LOCK, CAL_WINDOW, PRESET_COARSE, PRESET_FINE,
FINE_PER_COARSE, GAIN_SCALE), so you can strap a configuration without the bus.

## Specification rows

Each figure names its run. Block and loop figures come from the schematics (junction areas and
estimated wire loads), model figures from the loop model with tables fitted from the schematics.
Rows that are not measured yet are listed with their reason in `signoff/pending`.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| Lowest DCO frequency | at most 450 MHz | 285.27 MHz | 222.07 MHz | 369.18 MHz | bench dco | met |
| Highest DCO frequency | at least 750 MHz | 1122.46 MHz | 861.83 MHz | 1460.71 MHz | bench dco | met |
| Least overlap of adjacent coarse bands | at least 1% | 54.92% | 40.66% | 75.96% | bench dco | met |
| Transistor loop locks | 1 | 1 | 0 | 1 | bench loop, step and settling runs | not met at ss (step run's lock entry -101.27 ps against 100 ps) |
| Static phase error | within ±50 ps | -0.49 ps | -0.90 ps | 0.99 ps | bench loop, settling run | met |
| Reference spur at 600 MHz | at most -33 dBc | -58.5 dBc | -60.9 dBc | -51.0 dBc | bench loop, worse of step and settling runs | met |
| Limit cycle, peak to peak | at most 45 ps | 32.9 ps | 27.0 ps | 33.1 ps | bench loop, settling run | met |
| Model agreement | at most 20% | 7.3% | 10.2% | 20.8% | bench loop, step run against the model | not met at ff |
| 2x2 mesh starts | at least 498 of 500 | 500 | 500 | 500 | bench model | met |
| Relock (stretch) | at most 5 us | 3.745 us | 3.665 us | 3.685 us | bench model | met |
| 4x4 neighbour error (stretch) | at most 60 ps | 76.6 ps | 94.2 ps | 49.6 ps | bench model | not met at tt and ss |
| Band change excursion | at most 50 ps | 45.95 ps | 104.74 ps | 36.03 ps | bench model | not met at ss |
| Logic bench failures | 0 | 0 | | | bench logic | met |
| Power at 600 MHz | at most 22 mW | | | | | pending, no power bench |
| Arbiter offset, 3 sigma | within ±20 ps | | | | | pending, not drawn |
| Random jitter (estimate) | at most 15 ps rms | | | | | pending, no noise in the model |
| Logic slack, route and antenna | 0 | | | | | pending, placed but not routed |

Every figure in the table comes from the sign-off run of revision fdbd1f6 (`.ci/run` on a clean
clone), in which the loop and model benches fitted their own tables at each corner. The loop's
step run has every block on transistors (the DCO's units that hold one level merged in parallel).
Its settling run has behavioural stand-ins fitted at the corner for the oscillator, output
buffer, divider and retime only, with the receiver, muxes and detector on transistors (the
specification's two-run method, described in the design guide). README.md gives every row of the
specification.

## Block figures

DCO (bench dco, schematic, same sign-off run):

| Figure | tt | ss | ff |
|---|---|---|---|
| Mean coarse step | 12.86 MHz | 9.84 MHz | 16.70 MHz |
| Fine step near 600 MHz | 0.425 MHz | 0.309 MHz | 0.600 MHz |
| Coarse band nearest 600 MHz | 22 | 36 | 12 |
| Oscillator power near 600 MHz | 4.77 mW | 4.48 mW | 5.18 mW |
| Edges at the tree, rise and fall | 131 ps, 123 ps | 170 ps, 180 ps | 100 ps, 87 ps |

The DCO bench runs on the DCO-point deck that the model fit and the loop share
(bench/lib/dco_point.spice), with every enable driven through the logic's drive. Its power and
edges differ from those of the DCO bench's earlier deck (4.22 mW and 121 ps at tt in the sign-off
run of revision fd78396). The DCO holds 516 transistors and five wire-load capacitors.

Divider and retime (`make divider-tt`, `divider-ss`, `divider-ff`, schematic, 600 MHz input):
every N from 9 to 15 divides at 250 MHz, 600 MHz and 1.8 GHz at each corner. The shortest
clk_fb phase is the low phase at N = 15, 40.29% of the period at tt, 40.35% at ss and 40.22% at
ff. The divider, halving stage and retime flop draw 0.18 mW at tt and N = 12.

Reference receiver (`make schmitt-tt` and the receiver bench at the other corners, schematic):
hysteresis 226 mV at tt, 214 mV at ss and 236 mV at ff, with 3 ns input edges.

Detector channel (`make detector-tt`, schematic, run before the arbiter was drawn): TDC LSB 47.7 ps
at tt, arbiter switching point 0.16 ps with nominal devices, outputs valid 1.69 ns after the later
edge, no thermometer bubbles. With the earlier sizing of the arbiter, bench/detector/run gave an LSB
of 58.8 ps at ss and 39.0 ps at ff (schematic). The first TDC threshold at tt is 64.4 ps with b late
and 63.6 ps with b early in the model fit's detector runs (bench/model/fit, run
build/fitload/detector-before, failure note "Model fit's detector ran without the logic's clock
charge"). Those runs use the arbiter extracted from its drawing, behind both channel muxes, with the
muxes and the TDC as schematics and both inputs driven from 100 ps sources through a poly resistor
for the logic's source resistance. No run of the extracted arbiter has recorded where the count
reaches 8, so no saturation point is given.

Arbiter (drawn, `make layout`, picture in doc/plots/arbiter_layout.png): 76 devices in 395.27 um^2
with 89.14 fF of extracted wiring capacitance. `signoff run signoff/arbiter.toml` (the CI run of
revision 90e60dd) finds no DRC error in the kit's KLayout deck or Magic's full rules, matches the
layout to its schematic, and gives a decision time (later input edge to bb, inputs 50 ps and 1 ps
apart in both orders) of at most 2.32 ns at ss, against 4 ns, from the extracted netlist. The a
and b halves are mirror images, the latch is interdigitated, and a_buf and b_buf run on
neighbouring tracks between vss shields, so their wiring capacitance differs by 0.01 fF.

Supply (bench dco and `make supply-impedance`, tt, schematic, doc/supply.md): the ring's
frequency moves by 589.7 MHz/V with vdd_dco and by 18.1 MHz/V with the logic's high level on its
enables. One fine step equals 0.72 mV of vdd_dco.

Logic: the Yosys script of `make rtl-synth` (build/rtl/synth.log) gives 21672 generic cells and no
latches for the logic of revision 2d20795. The stock OpenROAD flow's synthesis for sky130hd gave
18629 cells (1.62E+05 um^2) for the same logic, and its placement (`make flow-place`, run
build/runs/flow-band) has a worst clk_fb setup slack of +0.893 ns at ss_100C_1v60 and a worst hold
slack of +0.197 ns at ff_n40C_1v95. The logic is not routed yet. The design guide "Zebrel node
design", section Timing of the logic, gives the slack of each clock.

## Registers

The register bus runs on ref_clk. The guide "Logic registers and start-up" gives every field, its
reset value and the rules by which a write is refused. A refused write keeps the old value and
raises bad_write until the next restart.

| Addr | Name | Contents |
|---|---|---|
| 0 | CTRL | enable, ref_node, mode (0 reference, 1 unidirectional, 2 bidirectional), warm start, restart |
| 1 | DIV | N pending (9 to 15, taken at restart), N in use |
| 2, 3 | WEIGHT_UNI, WEIGHT_BI | weight code per channel, weights summing to 4 |
| 4 to 7 | KP, KI, KP_BI, KI_BI | gain mantissa and shift |
| 8 | LOCK | lock threshold and log2 of the lock window |
| 9 | CAL | preset coarse code, log2 of the measurement window |
| 10 | CAL_FINE | preset fine code |
| 11 | FINE_PER_COARSE | fine codes per coarse step (bits 7:0, quarter codes) and gain scale (bits 15:8, 1.7 format, so 128 is 1.0), reset 0x8078, as counted by the cold start |
| 12 | STATUS | locked, lol, cal_fail, bad_write, sequencer state, bidirectional set, stopped channels, links allowed (bit 13) |
| 13 | CODES | fine and coarse code |
| 14 | ERROR | last combined error |
| 15 | COUNT | clk_half count of the last search or measurement window |

## Start-up

After reset, or after a restart, an enabled node starts on its own. A cold start (the default)
searches the coarse band against the reference, counts the fine span and the coarse step, and then
runs the loop with Kp and Ki normalised by the counted fine step. At its first lock, with locked
still low, the node measures the coarse step again in closed loop, from the settled x on either side
of one coarse step, on the band pair above and the one below where the locked code leaves room, and
band tracking uses those values. Register 11 still reads the counted value,
not the one in use. A warm start loads preset codes and runs the loop and band tracking at once,
with the FINE_PER_COARSE of register 11. A node in bidirectional mode runs the unidirectional set
until mesh_locked has been high for 256 reference cycles. The design guide "Zebrel node design"
describes each step.

| Event | Time | Run |
|---|---|---|
| warm start, reset release to the run state | 8 reference cycles | tb_logic, `make rtl-test`, behavioural oscillator |
| warm start with preset codes at N x 50 MHz in the node's own supply, 300 ps start error inside 100 ps | 0.20 us at tt, 0.24 us at ss, 0.16 us at ff (10, 12 and 8 comparisons) | whole transistor runs build/loop-corners/CORNER-n12 (doc/loop_whole_runs.md), schematic |
| cold start, restart to the run state, CAL window 2^9 | 3365 reference cycles (67 us) | tb_logic, `make rtl-test`, behavioural oscillator |
| cold start, restart to the run state, CAL window 2^10 (default) | about 4900 reference cycles (98 us) | tb_sequencer, `make rtl-test` (search 1631, measurement 3277) |
| cold start, restart to locked, CAL window 2^9 | 5270 reference cycles (105 us), 1905 of them after the run state | tb_logic, `make rtl-test`, behavioural oscillator |
| closed-loop coarse step, first lock to locked | about 1600 clk_fb cycles, about 3100 where the pair on the other side is probed too | zebrel_track (256 + 1024 + 256 cycles a probe and a lock window of 64), and the model's cold starts below |
| cold start, restart to locked, N = 9, 12 and 15 | at worst 137.7 us at tt, 141.3 us at ss, 166.5 us at ff | `zebrel-model cold` on the committed tables, model, revision 2d20795, 24 starts a corner |
| cal_fail, target beyond the slowest or fastest band | 1639 and 1892 reference cycles after the restart | logic bench, model |
| cal_fail, clk_fb stopped | 64 reference cycles without an acknowledgement (69 after reset release) | tb_reset, `make rtl-test` |

The cold starts to locked come from the model's cold scenario with the tables in
tests/cases/model/ (tables_tt.txt, tables_ss.txt and tables_ff.txt), which slides the target over
one coarse step in 8 places at each N. Before the closed-loop coarse step the worst was about
104 us. The cal_fail figures of the logic bench come from `signoff sim signoff/zebrel.toml logic --corner tt`, which
runs the logic around the model with typed tables of the plan's nominal, slow and fast design
points (tests/cases/logic). The warm-start entry figures come from the whole 3.5 us transistor
runs of `make loop-corners` at N = 12 (revision 7225ad1), read from the detector's edges. Those
runs then sit near -50 ps inside the first TDC threshold for about a microsecond before they
settle (doc/loop_whole_runs.md), and the sign-off run has no whole run. A preset a few fine codes
off lengthens the entry, because the integrator must also take up the frequency error. In the
first whole transistor run at tt (build/loop-try2, made before revision c477e81, every block a
schematic on one supply), whose preset fine code was about 2.5 codes short, the error grew from
300 ps to 730 ps and came within 100 ps only at 1.1 us (failure note "First transistor loop
started off frequency").

## Integration notes

- Feed vdd_dco from a quiet supply. The ring moves by 590 MHz/V with it (dco bench, tt,
  schematic), so 3.8 mV of 50 MHz ripple on vdd_dco alone gives a -33 dBc reference spur. Inside
  the core, vdd_dco has 100 pF behind 3 ohm, which damps a 1 nH package to a Q of 0.78, and vdd
  has 300 pF, which puts a 1 nH package's resonance at 290 MHz, below the band (doc/supply.md).
- The logic's clock trees draw about 32 pC from vdd where clk_fb and ref_clk rise together, which
  droops vdd by about 127 mV peak to peak in the loop bench at tt with the core's 300 pF alone
  (schematic). The logic's own cell capacitance and any decap cells in its rows are left out of
  that figure, so it is an upper bound. The receiver's delay moves by +0.40 ps/mV of vdd and the
  divider's by -0.23 ps/mV.

- Feed ref_in from the chip's reference net. Every node needs it, because its band search counts
  against it.
- Load clk_out with the local tree and bring the tree's far end back on tree_fb. The divider then
  takes its input after the tree, so the tree delay lies inside the loop.
- clk_fb is the only clock that leaves the node. Route it to the neighbours' channel inputs and
  keep those links matched. The link delay is not compensated yet, because zebrel_node, which puts
  a copy of the link on each channel's input a, is not built (design review, case S1).
- Form mesh_locked as the AND of every node's locked. It may arrive asynchronously.
- Gate the clk_fb copies that leave for the neighbours with link_en. A neighbour then reads a
  stopped channel while the node starts or restarts, feeds zero from it and holds its frequency.
  link_en stays high through a loss of lock, so one lol does not travel down a chain.
- Hold rst_n low at power-up. From reset the enables hold PRESET_COARSE and PRESET_FINE, and
  dco_en follows CTRL enable, which is high during reset when ENABLE = 1.
- For a reference node, set mode 0 and ref_node together. The mode alone does not route the
  reference into channel N.
- For a warm start, strap or write WARM_START, the preset codes in CAL and CAL_FINE, and
  FINE_PER_COARSE and the gain scale in register 11, with values measured on the part (the loop
  bench fits its presets at its corner). A warm start tracks the band with register 11 as it
  stands. After a cold start, register 11 holds the counted value, which can be about four codes off,
  and the value measured in closed loop cannot be read back.
- You can change gains, weights, the lock settings and the mode while the loop runs. Each change
  reaches the clk_fb domain through the apply handshake. A new N takes effect only at a restart.
- locked, lol, cal_fail and bad_write change on ref_clk, and link_en on the falling edge of
  clk_fb. Synchronise them into your own clock before you use them. A disabled node drops locked
  within 2 reference cycles and raises lol within 8.
- Time the logic with the measured shortest phase of clk_fb, 40% of the period (6.4 ns at the
  16 ns that the flow uses), not with 50%. The paths from the falling-edge capture to the next
  rising edge and from x to the falling-edge enable flops have one phase each. The constraints of
  `make flow-place` (bench/flow/zebrel_logic.sdc) give the detector inputs 3 ns after the
  comparing edge of clk_fb and derate every path by 5%.
- Keep the skew of the band counter's Gray bus below one clk_half period.
- A restart of a node raises lol on a node that follows it in the unidirectional set (failure note
  "A restarted node raises lol on its downstream neighbour"). This is a listed miss of the model.
