# DCO first sizes missed the all-on frequency

## Seen
The first DCO had every ring device at 0.3 um (main inverters 2/4 um, coarse input devices 0.8/1.6 um with 1.6/3.2 um enable devices). The DCO bench decks at tt gave 200 MHz with all units off and 878 MHz with all on, below the 1.1 GHz target, and 1.6 mW near 600 MHz, below the 3 mW target.

## Cause
A stacked tuning unit drives about half the current of an inverter of the same input width, so a ring of 0.3 um units cannot run faster than about 1.1 GHz on its own load. The power was low because the all-off frequency tied the main inverter to the node load.

## Fix
The coarse input devices went to 0.15 um with enable devices twice their width, which lifts the all-on frequency. The main inverters went to 18/36 um at 0.6 um, so they carry most of the node load, run the all-off frequency near 290 MHz and bring the power near 4 mW at 600 MHz. The 0.6 um main channel also lowers the flicker noise of the devices that are always on.
