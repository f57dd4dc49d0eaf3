# The DCO bench, the fit and the loop each placed their own oscillator

## Seen
The DCO bench fed the output buffer from a supply of its own, with a tree of 10 x 9.7 um of MIM and
enables through 0.33 x 5.7 um of poly, while the model fit fed the ring and buffer from one supply
with a tree of 10 x 10 um and enables through 0.5 x 10 um, so the DCO bench and the fit measured
two oscillators.

## Fix
Both take the DCO-point deck of bench/lib, in which the buffer draws from the ring's supply as in
zebrel_core, and the tree load and logic drive of bench/lib/loads.spice. At tt the buffer on the
ring's supply lowered the fine codes of band 24 by 0.2 to 0.5 MHz, and the DCO bench read f_max
1122.46 MHz against 1123.73, f_min 285.27 against 285.26, the least band overlap 54.92% against
55.42%, and the tree's rising edge 130.7 ps against 118.8 ps (build/exp/signoff_dco_tt_after).
The single-step bench read its least coarse step 12.11 against 12.16 MHz and its least fine step
0.368 MHz at code 32 against 0.320 MHz at code 26. With the buffer on its own supply again, the
same bench read 0.278 MHz at code 27, so a single fine step from three periods after the start of
the ring moves by about 0.05 to 0.1 MHz with any change of the deck. The power figure now covers
the ring and the buffer together (4.77 mW at 600 MHz, tt).
