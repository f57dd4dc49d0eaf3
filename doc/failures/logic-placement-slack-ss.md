# clk_fb setup slack below zero after placement at ss

## Seen

`make flow-place` (stock OpenROAD flow to placement, ideal clocks, 5% derate) was run on three
revisions of the logic, one after the other on this machine:

| Revision | Cells after synthesis | Worst clk_fb setup slack at ss_100C_1v60 | Path |
|---|---|---|---|
| 7d73bb2, before these changes | 16101 | +0.091 ns | to fine_decoder.held_fall_b[32] |
| 6973c31, gain scale in 1.7 | 15593 | -0.028 ns | to fine_decoder.held_fall[50] |
| 0a05ee7, with the lock flags, link_en and the gated capture | 15598 | -0.263 ns | capture.negative[5] to pi.integrator[12] |

Hold slack stayed above 0.19 ns, and every clk_fb path at ff_n40C_1v95 kept more than 3 ns.

## Cause

Not one path. The clk_fb domain has had no margin at ss since placement first closed: the fine
decoder's carry_fall path (design review G9) and the integrator's 11-word carry-save tree, prefix
adder and clamp each take the whole 16 ns. Small changes to the netlist move synthesis and
placement enough to swing the worst path by a few hundred ps either way. The 1.7 gain scale made
the aligned gains 3 bits narrower (synthesis dropped about 500 cells) and moved the worst path
from +0.091 to -0.028 ns; the other changes moved the integrator path to -0.263 ns without touching
its logic.

## Status

Not fixed. The integrator and the fine decoder both need margin of their own, for example a
carry_fall copy for each group of eight fine units (design review G9) and a shorter integrator
path, before the logic is routed with a clock tree.
