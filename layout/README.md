# Arbiter layout

zebrel_arbiter is the one drawn block of the node, because the symmetry of its two halves sets the
skew between neighbouring nodes. layout/zebrel_arbiter.py draws it with klayout.db from rectangles
alone, and `make layout` writes build/layout/zebrel_arbiter.gds, which is never committed. Every
bench and the loop of signoff/zebrel.toml simulate its extracted netlist, and signoff/arbiter.toml
signs the drawing off with DRC, LVS and a decision-time bench. doc/plots/arbiter_layout.png shows
it (`make layout-plot`).

![arbiter layout](../doc/plots/arbiter_layout.png)

## Floorplan

The cell is 22.6 x 17.5 um. Three rows share their rails. Each row holds n strips, a channel of
gate contacts and met1 tracks, and p strips, and the middle row is flipped onto the vdd rail of
the bottom one.

| Row | Contents, from the axis outwards |
|---|---|
| bottom | the NAND latch, the metastability filters, then the input buffers, with ports a and b at the left and right edges |
| middle | the detector of the later edge, then the hold flop on grant_b (b half, port bb at the right edge) and its copy on grant_a (a half) |
| top | the three long-channel delay stages and the two strobe drivers |

Each net has one met1 track in each row that it uses, from its first to its last connection.
Contacts reach the tracks through li1 bars and stubs and met2 risers, which also join the rows.

## Matching

The drawing is symmetric about the vertical axis x = 0. Each device and wire of the a half is the
mirror image of its twin in the b half, and the latch and the detector of the later edge, which
join both halves, are arrays that are their own mirror image with a and b swapped.

- The latch's nfet stacks are drawn as 1 um fingers and its pfets as 0.42 um fingers, interdigitated a, b, a, b in three strips, so a gradient across the array shifts both sides nearly alike.
- Dummy gates close both ends of every matched array (buffers, latch, later-edge detector). Each is tied to its strip's rail on its gate and both sides, so LVS drops it.
- a_buf and b_buf run on neighbouring tracks between two vss shields, with mirror-image spans, and each carries a pad at the mirror image of every connection of the other. latch_a and latch_b do the same on their own pair of tracks.
- A wire that crosses the axis meets its own mirror image there, so the nets that cross it (a_buf, b_buf, latch_a, latch_b) take neighbouring tracks instead of exactly mirrored ones.
- The hold flop's copy on grant_a is complete down to its output stage, so both grants see the same gates, junctions and wire.

In the extracted netlist, the wiring capacitance of a_buf and b_buf differs by 0.01 fF, and that of
latch_a and latch_b by 0.08 fF. `make arbiter-offset` puts the switching point at -0.36 ps at tt,
-0.51 ps at ss and -0.26 ps at ff (b must lead a by that much), against 0.0 ps for the
schematic at tt.

## Taps and wells

Every rail lies over a continuous tap (p under vss, n under vdd in its well), so no diffusion is
more than 1.5 um from a tap, well inside the kit's 15 um latch-up distance (LU.2, LU.3). The
kit asks for no guard ring around a core-voltage cell, so none is drawn. Two met2 straps at each
end join the vss rails and the shields, and two more the vdd rails.

## Ports and labels

| Label | Layer | Net |
|---|---|---|
| vdd, vss | met1 | the rails of the bottom row, strapped to the others |
| a, b | met1 | the input tracks at the left and right edges |
| bb | met1 | the hold flop's output track at the right edge |
| latch_a, latch_b, a_buf, b_buf | met1 | their tracks on the axis, in the bottom row |
| strobe, strobe_n | met1 | their tracks on the axis, in the middle row |
| grant_a, grant_b | met2 | the risers from the filters to the flops |

## Results

`signoff run signoff/arbiter.toml` on the extracted arbiter (parasitics "c"):

| Check or figure | tt | ss | ff |
|---|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors | | |
| LVS | match | | |
| area | 395.27 um^2 | | |
| wiring capacitance | 89.14 fF | | |
| decision time, later input edge to bb (row arbiter_decision, at most 4 ns) | 1.67 to 1.73 ns | 2.23 to 2.32 ns | 1.24 to 1.28 ns |

## Commands

| Command | What it runs |
|---|---|
| `make layout` | draws build/layout/zebrel_arbiter.gds and checks that no two nets touch or come too close on poly, li1, met1 or met2 |
| `make layout-plot` | doc/plots/arbiter_layout.png from the GDS |
| `signoff run signoff/arbiter.toml` | DRC, LVS, extraction and the decision-time bench at tt, ss and ff |
| `signoff extract signoff/zebrel.toml zebrel_arbiter` | the extracted netlist that the node's benches simulate, in build/extracted |
| `make arbiter-offset CORNER=tt` | the switching point of the extracted arbiter (bench/arbiter_cell/offset.spice) |
