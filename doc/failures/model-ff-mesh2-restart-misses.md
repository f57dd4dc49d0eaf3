# Restart misses in the 2x2 mesh at ff

The model bench at ff (`signoff sim signoff/zebrel.toml model --corner ff`, tables fitted by that
bench from the final TDC netlist) read mesh_good_starts = 497 of 500, under the 498 that the
specification asks for. Every seed reached bidirectional lock from the two-step start. Three
restarts of node (0,0) did not return to it within 12000 cycles:

| Seed | Locked, nodes (0,0) (0,1) (1,0) (1,1) | Bidirectional set in use, same order | Cycle |
|---|---|---|---|
| 234 | 1100 | 0000 | 17761 |
| 364 | 1111 | 0000 | 17925 |
| 404 | 1100 | 0000 | 17845 |

No node raised lol, and no node returned to the bidirectional set, which it loads only after
mesh_locked has been high for 256 reference cycles.

The same seeds pass with the ff table of `make model-cases` (tests/cases/model/tables_ff.txt),
fitted from the same netlist through bench/local. Its DCO points differ from the bench's by up to
0.03%, so the misses sit at the edge of the restart's reach rather than in a fixed fault. Seed 234
with the bench's table (`zebrel-model mesh2 --seed 234 --starts 1`) repeats the miss.

## Status

The cause has not been traced. The next run should log locked, lol and mesh_locked of every node
after the restart of seed 234, and show which node drops out of lock or holds mesh_locked low.
