# Zebrel clock node datasheet

Zebrel is an all-digital PLL clock node for the fabric clock of a network on chip, in SKY130 at
1.8 V. It multiplies a 50 MHz reference by N = 9 to 15 and aligns its divided clock with the
reference or with its neighbours. Every figure below comes from a simulation of the schematic
with junction areas and estimated wire loads. No block has been drawn or extracted yet, and the
loop model is not built yet, so no figure comes from a layout or from the model.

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

## Specification rows

The rows below come from one `signoff run signoff/zebrel.toml` (benches dco and loop, schematic).
Rows that are not measured yet are listed as pending with their reason in `signoff/pending`.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Lowest DCO frequency | at most 450 MHz | 285.3 MHz | 222.3 MHz | 369.2 MHz | met |
| Highest DCO frequency | at least 750 MHz | 1124.2 MHz | 862.5 MHz | 1461.8 MHz | met |
| Least overlap of adjacent coarse bands | at least 1% | 54.8% | 41.7% | 74.4% | met |
| Transistor loop locks | 1 | 1 | 1 | 1 | met |
| Static phase error | within ±50 ps | 0.26 ps | -1.82 ps | 2.06 ps | met |
| Reference spur at 600 MHz | at most -33 dBc | -63.4 dBc | -69.4 dBc | -61.7 dBc | met |
| Limit cycle, peak to peak | at most 45 ps | 23.5 ps | 44.98 ps | 33.7 ps | met, no margin at ss |
| Model agreement | at most 20% | | | | pending, no model |
| Power at 600 MHz | at most 22 mW | | | | pending, no power bench |
| Arbiter offset, 3 sigma | within ±20 ps | | | | pending, not drawn |
| Random jitter (estimate) | at most 15 ps rms | | | | pending, no model |
| 2x2 mesh starts | at least 498 of 500 | | | | pending, no model |
| Relock (stretch) | at most 5 us | | | | pending, no model |
| 4x4 neighbour error (stretch) | at most 60 ps | | | | pending, no model |

The ss limit cycle meets its row by 0.02 ps, so it has no margin. At ss the fine step is 0.31 MHz
and the TDC LSB is 59 ps, so the loop gain is about 0.6 of tt's. The detector error at ss still
moves from -40 ps to 0 between 2.0 and 2.25 us, inside the measured window, and the time-interval
error of that window carries the ramp as well as the limit cycle.

## Block figures

DCO (bench dco, schematic, same sign-off run):

| Figure | tt | ss | ff |
|---|---|---|---|
| Mean coarse step | 12.88 MHz | 9.85 MHz | 16.72 MHz |
| Fine step near 600 MHz | 0.426 MHz | 0.310 MHz | 0.600 MHz |
| Coarse band nearest 600 MHz | 22 | 36 | 12 |
| DCO power near 600 MHz | 4.22 mW | 3.93 mW | 4.63 mW |

At tt the output buffer draws 0.51 mW and gives 121 ps and 119 ps edges at the tree (DCO bench).
The DCO holds 516 transistors and five wire-load capacitors.

Divider and retime (`make divider-tt`, `divider-ss`, `divider-ff`, schematic, 600 MHz input):
every N from 9 to 15 divides at 250 MHz, 600 MHz and 1.8 GHz at each corner. The shortest
clk_fb phase is the low phase at N = 15, 40.29% of the period at tt, 40.35% at ss and 40.22% at
ff. The divider, halving stage and retime flop draw 0.18 mW at tt and N = 12.

Reference receiver (`make schmitt-tt` and the receiver bench at the other corners, schematic):
hysteresis 226 mV at tt, 214 mV at ss and 236 mV at ff, with 3 ns input edges.

Detector channel (`make detector-tt`, schematic): TDC LSB 47.7 ps at tt, first TDC threshold
45 ps, arbiter switching point 0.16 ps with nominal devices, outputs valid 1.69 ns after the later
edge, no thermometer bubbles. The count saturates at 8 from about ±380 ps. With the earlier sizing of
the arbiter, bench/detector/run gave an LSB of 58.8 ps at ss and 39.0 ps at ff (schematic).

Logic (`make rtl-synth`): 2733 generic cells after Yosys synthesis, no latches.

## Integration notes

- Feed ref_in from the chip's reference net. Every node needs it, because each band search counts
  against it, whatever its skew.
- Load clk_out with the local tree and bring the tree's far end back on tree_fb. The divider
  then takes its input after the tree, so the tree delay lies inside the loop.
- clk_fb is the only clock that leaves the node. Route it to the neighbours' channel inputs and
  keep those links matched. The link delay is not compensated yet (see the design review, S1).
- The logic needs ref_clk, clk_fb and rst_n. Hold rst_n low at power-up. The coarse and fine codes
  show the presets of CAL_COARSE and CAL_FINE from reset on, so the DCO starts on its band.
- The clk_fb domain has two half-cycle paths: capture to the PI filter (falling to rising edge)
  and the filter output to the falling-edge sigma-delta flops. Time them with the measured
  shortest phase of clk_fb (40.2% at ff, N = 15), not with 50%.
- Change KP, KI, WEIGHT_UNI and the mode only while the loop is held, because they cross into the
  clk_fb domain without synchronisers.
- The registers are described in the logic register map guide.

## Start-up timing

A warm start needs no search. After rst_n rises, the reset synchronisers release the clk_fb
domain within three clk_fb cycles, and the loop pulls a 300 ps start error inside 100 ps in
0.20 us (9 comparisons) at tt (transistor loop). The cold start with band search, the sequencer and lock
detection are not built yet, so their timing is not given.
