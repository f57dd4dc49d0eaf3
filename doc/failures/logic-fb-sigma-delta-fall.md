# Weighted sigma-delta decision in the high phase

## Seen

The first weighted sigma-delta took its falling-edge decision as residue + low x fraction >= low x 4096,
from x registered on the rising edge. Placed alone at ss_100C_1v60 with the 40% high phase (6.4 ns), the path
into the fine decoder's falling-edge flops missed by 9.6 ns.

## Cause

The decision needs x's fraction times the low phase length, a 17-bit add and a compare, and then drives 126
decoder flops. The synthesis maps the multiply and the compare as ripple chains, and the carry's fanout adds
about 1.5 ns.

## Fix

The rising edge before sets a threshold on the fraction, 4096 - residue / low rounded up to steps of 64, from
an exact scaled copy of the residue, so the falling edge only compares the fraction's top six bits. The
threshold is held as three octal vectors read through 8-way muxes, which leaves no carry chain in the half
cycle. The residue keeps its exact bookkeeping, so the time-weighted mean code still equals x. Rounding the
threshold up only delays a carry, which widens the residue by at most 0.16 of a code times a DCO cycle
(a cycle-level check of the rule at N = 9 to 15).

Placed in the whole logic, the path still had only 0.04 ns to spare, since the carry went through the
thermometer and the XOR with the rising flops before it reached the falling flops. The decoder now forms the
falling pattern without the carry from the rising edge's flops and lets the carry flip only unit whole, which
leaves 0.33 ns at ss.
