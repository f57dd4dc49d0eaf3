# A common-centroid latch loaded a_buf more than b_buf

## Seen
With the latch's nfet stacks drawn as a, b, b, a (common centroid), the extracted arbiter gave a_buf 8.88 fF of wiring capacitance against 8.29 fF for b_buf. latch_a carried 0.18 fF more than latch_b. The long-wire fault later showed about 2.2 ps of offset per femtofarad on b_buf at tt, so the 0.59 fF was worth about 1.3 ps.

## Cause
In that order the a stacks sit at the ends of the array, beside the vss dummies, and the b stacks in the middle beside the coupled gates, so a_buf's gates had other neighbours than b_buf's. Swapping the tracks of a_buf and b_buf moved the difference by 0.01 fF only, so the tracks were not the cause.

## Fix
The latch is interdigitated a, b, a, b instead, in an order that is its own mirror image with a and b swapped, so each of a_buf's gates has b_buf's as its mirror twin. The wiring capacitance of a_buf and b_buf then differs by 0.005 fF and that of latch_a and latch_b by 0.08 fF. Bisecting bb's switching point on the extracted arbiter alone (bench/arbiter_cell/offset.spice) gave -0.38 ps at tt, against 0.0 ps for the schematic, and -0.36 ps after the strobe's repair.
