# Operating point of the fit's oscillator runs costs more than their transient

## Seen
With every oscillator point of the model fit in its own run, the fit took 330 s of CPU at tt
against 454 s before, not half. A band-end run at tt (coarse 0, fine 0) spent 2193 of its 5383
iterations on the operating point, and the transient after it took 3190 for 816 time points. At ff
the fit took 628 s (model-cases): gmin and source stepping failed in every run, and each took about
7500 iterations to its operating point.

## Cause
The divider's dynamic TSPC nodes and the retime's latches have no strong DC path with the ring held,
so the operating point ends in gmin and source stepping, and at ff and -40 C these fail too.
Without the divider and its loads the same deck needed 168 iterations at tt and 840 at ff.

## Fix
A held run at code 0 solves the operating point once, and every code's run starts the nodes inside
the feedback instances and the nets that only the feedback drives from that state, as .ic lines.
The DCO's own nodes, which differ from one merged netlist to the next, are solved in each run.
.nodeset lines for every node but the DCO's took the operating point to 7 to 36 iterations at tt
but still failed at ff, and .nodeset lines for the divider and retime alone made it worse at tt
(2453 iterations) and landed on another latch state. With the .ic lines a run at ff took about 630
iterations to its operating point, and the fit 379 s at ff (build/exp/fit_ff). .ic lines for every
node, the enable sources among them, stopped the first transient step with "timestep too small".
