# Swap of the receiver stopped the stand-in loop

In the swap series at tt (make loop-swaps), the step that put zebrel_schmitt on transistors with
the mux and detector still behavioural stopped at 10 ns, the first reference edge, with "Timestep
too small" on the ground source. The next step, with the mux on transistors too, locked.

Cause: the stand-in mux read the receiver's output through an XSPICE bridge, which has no input
capacitance. The receiver's regenerative output node then had almost no load, and its switching
was too fast for the step control.

Fix: every stand-in input now carries about the gate load of the transistor cell it replaces. The
receiver swap was run again after the change.
