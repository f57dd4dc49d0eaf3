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

SPEC_TABLE

## Block figures

BLOCK_TABLES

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
- The register map is in the register guide (doc/registers.md).

## Start-up timing

A warm start needs no search. After rst_n rises, the reset synchronisers release the clk_fb
domain within three clk_fb cycles, and the loop pulls a 300 ps start error inside 100 ps in
LOCK_TIME at tt (transistor loop). The cold start with band search, the sequencer and lock
detection are not built yet, so their timing is not given.
