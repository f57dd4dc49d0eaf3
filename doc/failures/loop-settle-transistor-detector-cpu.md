# Settling run with the transistor detector over its CPU budget

The two-run method allows a behavioural oscillator and dividers in the settling run, and nothing
else. The bench's settling run had the receiver, the muxes and the detector as fitted stand-ins as
well, because with the transistor detector the 3.5 us run from a 300 ps start took 1192 s of CPU at
tt (build/loop-default/tt-2), and the detector accounted for about three quarters of it (note "Step
and settling runs over their CPU budget"). Review G1 rejected those stand-ins.

Two things made the run long. It started 300 ps off lock, and the transistor loop then sits inside
the first TDC threshold for about a microsecond while the integrator works off its overshoot, so
its window began at 2 us. And every stand-in passed its edges on through an analog net with 2 ps
edges, whose ends are breakpoints that cut the solver's step: the ring node, the tree and the
divider output each forced a few short steps every DCO cycle.

Fix: the settling run starts at the loop's own lock point, 20 ps off, and settles within about 10
cycles, so its 1.5 us window can start at 0.4 us and the run lasts 1.9 us. The ring node and the divider output
pass between stand-ins as digital nodes, and only the tree, which the divider and retime read,
keeps its 2 ps edges. Two 0.4 us settling runs at tt from the same presets, run side by side, took
178.8 s with the analog ring node and divider output (build/dev/tt/settle) and 127.6 s with the
digital ones (build/dev/ttd/settle), with 59 and 51 time points a nanosecond. The first settling
run of the bench made this way, 1.2 us long, took 308 s at tt (build/signoff-loop/tt1), beside the
step run.
