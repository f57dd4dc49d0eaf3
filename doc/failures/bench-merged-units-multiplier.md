# Merged DCO units lose their multiplier in some decks

## Seen
A DCO point of the model fit at tt (band 22, fine 38, divider at N = 12) with the units that hold
one level merged into one instance of `zebrel_dco_coarse` or `zebrel_dco_fine` with `m=` ran at
493.16 MHz, against 599.50 MHz with every unit apart. A single kit nfet inside a subcircuit
instance with `m=4` drew the current of one device (0.476 mA against 1.902 mA for four), with the
sign-off header and with the kit's `.lib` alike.

## Cause
ngspice 45 passes an instance's `m` down to the kit's devices, which are subcircuits themselves,
only when some device line of the deck carries `m=` of its own. Which decks have such a line is an
accident of their contents (a kit cell with `perim=` on a diode line was enough in one test deck),
so a merged unit can run at the strength of one unit with no warning.

## Fix
bench/lib/dco.py writes a copy of each unit's subcircuit, `zebrel_dco_coarse_merged` and
`zebrel_dco_fine_merged`, whose device lines carry `m={count}`, and instantiates that copy with
`count=` the number of units merged. The merged point then read within 6 ppm of the point with every
unit apart over 12-cycle windows, and within 5 ppm over 3-cycle windows, for 60 cycles. The unit
tests read the copy's device lines.

## Still open
bench/loop/run writes its own merged DCO with `m=` on the unit instance. Its decks include the
kit's whole standard-cell netlist, which may be what carries the multiplier there. The step run's
merged oscillator has not been checked against its unmerged one here.
