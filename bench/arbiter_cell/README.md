# Arbiter cell bench

bench/arbiter_cell/decision.spice is the bench `arbiter_cell` of signoff/arbiter.toml, which the
sign-off command runs on the extracted arbiter at tt, ss and ff. It drives a and b from 100 ps
edges through about 1 kohm of kit poly, loads bb with a minimum inverter and 5 fF of wire, and feeds
the supply through 1 ohm and 1 nH with a MIM capacitor. Each run makes two comparisons 10 ns apart.
The first sets bb to the sign opposite the second, so that bb must change, and the second is at
the skew under test.

The skews are b 50 ps after and before a, and 1 ps after and before a. A 1 ps comparison whose
decision matches the first comparison's is run again after a first comparison of the other sign.
Every run prints the time from the later input edge (the crossing of half the supply at the
arbiter's pin) to the crossing of bb, and the row arbiter_decision judges all four.

offset.spice bisects the skew of b after a at which bb flips, to 0.02 ps, after a late b and after
an early b, with the same drive and load. It is not in the sign-off run, where the mismatch bench
judges the offset. `make arbiter-offset` runs it on the extracted arbiter.

## Figures

| Figure | Meaning |
|---|---|
| decision_ns | later input edge to bb, once for each of the four skews (row arbiter_decision, at most 4 ns) |
| t_a, t_b, t_bb, bb_before, bb_after, supply_level | the crossings and levels that it is computed from |
| switch_ps (offset.spice) | the switching point after a late b, then after an early b |

## Commands

| Command | What it runs |
|---|---|
| `signoff run signoff/arbiter.toml` | DRC, LVS and extraction of the drawn arbiter, and this bench at every corner |
| `signoff sim signoff/arbiter.toml arbiter_cell --corner tt` | this bench alone at one corner, on the extracted arbiter (`--schematic` for the schematic) |
| `make arbiter-offset CORNER=tt` | offset.spice on the extracted arbiter at one corner, in build/arbiter-offset/CORNER |
