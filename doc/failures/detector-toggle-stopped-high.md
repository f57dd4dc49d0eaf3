# Detector toggle kept flipping with b stopped high

## Seen
The stopped bench at tt (schematic, bench/detector/stopped on the previous TDC netlist, whose
toggle flop was clocked by the sample clock, with b leading a by 150 ps for three cycles and then
held) held the toggle when b stopped low. With b stopped high, the toggle swung between -0.03 and
1.85 V after the stop (toggle_holds_when_stopped_high = 0). Each of the 7 rising edges of a
after the stop strobed a comparison with a saturated count (t7 high) and bb = 1.

## Cause
With b held high, every rising edge of a completes the stop condition of the TDC, so the sample
clock rises once a cycle. A toggle clocked by the sample clock therefore flipped once a cycle, and
the logic saw a live channel at +15 instead of a stopped one.

## Fix
The toggle flop is clocked by b itself, through a two-inverter clock buffer of minimum balanced
devices, so it flips at every rising edge of b and a b held at either level stops it. Input a
drives the same buffer and a copy of the toggle flop, whose output is not used, so that a and b
keep equal gate loads and the arbiter and the TDC stay symmetric. The flop still has no reset.
The stopped bench now runs both cases and checks that a still strobes comparisons with b high.

## Runs
Schematic runs with the flop clocked by b, `make -f mk/detector.mk detector-CORNER` and
`detector-stopped-CORNER` with `DETECTOR_DIR=build/detector-toggle`:

| Figure | tt | ss | ff |
|---|---|---|---|
| toggle_holds_when_stopped, b low | 1 | 1 | 1 |
| toggle_holds_when_stopped_high | 1 | 1 | 1 |
| comparisons_when_stopped_high (of 7 rising edges of a) | 7 | 7 | 7 |
| toggle_misses (107 rising edges of b) | 0 | 0 | 0 |
| toggle delay after the rising edge of b (ns) | 0.22 to 0.24 | 0.31 to 0.33 | 0.16 to 0.18 |
| lsb_ps, before / after | 53.1 / 53.3 | 66.3 / 66.5 | 43.4 / 43.4 |
| tdc_first_threshold_ps, before / after | 51.2 / 51.2 | 80.0 / 80.0 | 30.0 / 30.0 |
| arbiter_offset_ps, before / after | -0.07 / -0.07 | 0.06 / 0.045 | -0.11 / -0.125 |
| arbiter_offset_neighbour_ps, before / after | 0.34 / 0.31 | 0.59 / 0.56 | 0.09 / 0.09 |

The values before come from the earlier runs of the same benches on the previous netlist. The
switching points moved by at most 0.03 ps, about one final bisection interval. The first
thresholds stayed on the same 5 ps sweep step on both sides. A few higher thresholds moved out by
one 10 ps step (count 6 early at tt, count 6 late and 5 early at ss, counts 2 and 5 late and 6
early at ff), probably because the sample clock no longer drives the toggle flop.
