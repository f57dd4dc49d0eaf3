# False operating point with xhigh_po resistors

## Seen
With the resistor feedback built from xhigh_po units, the ramp run at ff (1.89 V, -40 C) failed its measures. The operating point put the inverter input at -19 V and ref_clk at -0.65 V, and the transient never left it.

## Cause
The kit's xhigh_po model multiplies its body resistance by a voltage term that turns negative beyond about 14 V across a 2 um unit. During gmin stepping the solver reached that region and settled on a solution that no real circuit has.

## Fix
The units are now high_po, whose model is linear. The ramp at ff then ran and gave 269 mV with seven feedback units, and 236 mV once an eighth unit was added.
