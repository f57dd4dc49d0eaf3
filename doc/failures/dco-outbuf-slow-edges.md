# Output buffer edges too slow at the tree

## Seen
The first output buffer tapered 0.5/1, 1.5/3 and 4/8 um (nfet/pfet, 0.15 um) into the 200 fF tree capacitor. The DCO bench decks at tt gave 293 ps rising and 186 ps falling 10 to 90% edges at the tree, against the 150 ps target. A second try with a 6/14 um last stage still rose in 175 ps in the full tt bench run (tree_rise_ps = 175.6 at coarse code 22, fine code 32).

## Cause
The last stage was too small for 200 fF, and its pfet at twice the nfet width was weaker than the nfet.

## Fix
The stages became 0.7/1.6, 2.2/5.5 and 7/22 um, with the last pfet about three times the nfet. A driven-buffer check at tt (600 MHz input with 300 ps edges through 1 kohm) gave 115 ps rising and 116 ps falling at 0.54 mW.
