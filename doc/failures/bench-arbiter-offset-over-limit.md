# Arbiter offset over its limit at ss, and in neighbour mode at tt

## Seen
The arbiter bench, 30 mismatch samples a corner on the schematic (build/arbiter-runs/tt, ss and ff,
`signoff sim signoff/zebrel.toml arbiter --corner CORNER --samples 30 -j 3`), gave these switching
points at the mux pins, each the mean of both histories:

| Corner | Mode | Mean (ps) | Sigma (ps) | Mean - 3 sigma (ps) | Mean + 3 sigma (ps) | Limit | Row |
|---|---|---|---|---|---|---|---|
| tt | reference | 0.00 | 6.26 | -18.78 | 18.78 | within 20 ps | met |
| tt | neighbour | 0.96 | 6.44 | -18.38 | 20.29 | within 20 ps | missed |
| ss | reference | 0.43 | 8.55 | -25.22 | 26.08 | within 20 ps | missed |
| ss | neighbour | 1.44 | 8.56 | -24.25 | 27.13 | within 20 ps | missed |
| ff | reference | 0.05 | 4.74 | -14.17 | 14.26 | within 20 ps | met |
| ff | neighbour | 0.88 | 4.93 | -13.91 | 15.67 | within 20 ps | met |

The two modes of a sample correlate by 0.78 at tt, so most of the spread is common to both. The
arbiter alone, ten seeds at tt without the muxes or the TDC, had given a sigma of 3.0 ps (note
"Arbiter offset from device mismatch near the limit").

## Cause
Four tt samples with the largest offsets (14, 19, 20 and 29) were run again, on the bench's deck as
it stood then with shorter waits, with the mismatch of one group of devices at a time, every other
device keeping its nominal threshold but drawing its random number in the same order, so each group
saw its own draws of the whole sample. The contributions, less the nominal switching point, added up
to each sample's offset within 1 ps:

| Devices | Reference mode (ps) | Neighbour mode (ps) |
|---|---|---|
| arbiter input buffers (xbuf_a1, a2, b1, b2) | 9.1, -9.5, 10.3, -3.0 | 9.3, -9.9, 10.8, -2.9 |
| mux_a, all devices | 4.9, -2.2, 1.4, 1.4 | 6.7, 2.2, 0.0, -5.8 |
| mux_b, all devices | -1.2, -2.8, 3.7, -1.0 | 1.2, -4.2, -0.8, -1.0 |
| arbiter latch (xlatch) | -0.4, 0.8, 0.2, -1.4 | -0.4, 0.8, 0.2, -1.6 |
| TDC | -0.2, 0.2, 0.2, -0.2 | -0.2, 0.4, 0.0, -0.2 |
| the rest of the arbiter, the bench's load inverters | 0 | 0 |

The arbiter's input buffers set most of the offset, and the muxes the rest. Their input edges are
slow: into the detector a mux output rises in about 135 ps and falls in about 78 ps at tt, so a
threshold mismatch of the buffers turns into a large time offset.

Two trials on copies of the same four samples at tt show the size of the levers. The committed bench
reads 11.1, -14.2, 14.5 and -5.0 ps in reference mode and 16.2, -11.3, 9.7 and -11.4 ps in neighbour
mode for them. With every input buffer device twice as wide the offsets became 7.3, -10.1, 10.3 and
-3.4 ps in reference mode and 12.3, -6.9, 4.9 and -10.5 ps in neighbour mode. With the mux output
pfets twice as wide they became 10.3, -11.7, 11.5 and -3.8 ps, and 11.9, -7.3, 5.1 and -9.7 ps.

## Fix
Not made here. The arbiter and its input paths are mended in the drawing or the sizes, never by a
trim. The bench takes the extracted arbiter from the sign-off command's netlist as it stands.

## On the extracted arbiter
In the sign-off run of revision 90e60dd (bench arbiter, 30 samples a corner, the arbiter extracted
from its drawing, the muxes as schematics) the offset grew: mean plus and minus 3 sigma reached
26.86, 39.43 and 19.85 ps at tt, ss and ff in reference mode, and 29.97, 42.66 and 21.76 ps in
neighbour mode. The drawn wiring on the buffers' nodes slows their edges, so the same threshold
mismatch turns into about half as much time again. The wider mux (revision 06742e9, not on the
main line) and a first buffer stage of 3.36/1.68 um are the fix to try next, drawn and run on the
extraction.
