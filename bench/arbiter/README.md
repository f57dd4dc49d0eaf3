# Arbiter offset bench

bench/arbiter/run is the sign-off bench `arbiter`. It measures the switching point of the arbiter
with the channel's input paths as the core has them. mux_a takes clk_fb on both inputs, and mux_b
takes b on the leg that the select chooses (in1, the reference, at sel = 1, and in0, a neighbour,
at sel = 0) with its other leg held low through 1 kohm. The whole zebrel_detector, TDC included,
loads both mux outputs. Each source drives its mux pins through 1 kohm with 100 ps tanh edges, the
select comes through the logic's drive, every detector output drives one minimum inverter, and the
supply comes through 1 ohm and 1 nH with a MIM capacitor. The sign-off command runs the bench once
for every corner and mismatch sample, and the extracted arbiter replaces the schematic through
`$SIGNOFF_NETLIST` once it has a layout.

Each transient of offset.spice holds two comparisons. The first leaves the arbiter holding a
decision with b 300 ps late or 300 ps early, and the second is at the skew under test, read from bb
after the strobe. One ngspice process runs four searches: the reference and the neighbour mode,
each after a late and after an early b. A search alters the skew source and runs again, so the
sample's mismatch stays as parsed. It steps out from a guessed bracket until bb differs at its ends
and then halves the bracket to 0.4 ps. The four searches took 14 to 25 runs a sample.

The largest time step is 20 ps. Against a 5 ps step it read the switching point within 0.4 ps at tt
and ss and within 0.8 ps in neighbour mode at ff, and coarser steps read bb out of order near the
switching point (note "Arbiter switching point moved with the time step"). The same error makes
the two histories of an ff sample differ by up to 1.6 ps in neighbour mode. The waits of the deck
hold the slow corner's strobe and bb with a third to a half to spare for the extracted arbiter,
and the runner scales them by 0.75 at tt and 0.6 at ff. The run fails if bb lies between the rails
when read, if it changes later than 85% of the wait after the second edge, if the first comparison
leaves the wrong decision in bb, or if bb does not flip within 200 ps of the guess.

## Figures

| Figure | Meaning |
|---|---|
| offset_ps | b delay after a at the mux pins at which bb flips, mean of both histories, reference mode (row arbiter_offset) |
| offset_neighbour_ps | the same in neighbour mode (row arbiter_offset_neighbour) |
| hysteresis_ps, hysteresis_neighbour_ps | switching point after a late b less that after an early b, in each mode |
| bb_delay_ns | latest change of bb after the second rising edge of a, over the runs that changed it |
| runs | transients of the four searches |
| bench_cpu_s | CPU of the bench and its ngspice run |

Each row holds mean minus and plus 3 sigma of 30 samples within 20 ps at tt, ss and ff. On the
schematic (build/arbiter-runs, 30 samples a corner) the reference mode read -18.78 to 18.78 ps at
tt, -25.22 to 26.08 ps at ss and -14.17 to 14.26 ps at ff, and the neighbour mode -18.38 to
20.29 ps, -24.25 to 27.13 ps and -13.91 to 15.67 ps. The ss rows and the neighbour row at tt are
missed (note "Arbiter offset over its limit at ss, and in neighbour mode at tt"). The samples took
31.7, 45.4 and 38.3 s of CPU on average at tt, ss and ff, with three running at once.

## Commands

| Command | What it runs |
|---|---|
| `signoff sim signoff/zebrel.toml arbiter --corner tt --samples 30 -j 3` | the 30 samples at tt as the sign-off command runs them, into build/signoff/zebrel |
| `bench/local tt bench/arbiter/run` | one run with nominal devices at tt, into build/local/arbiter/tt |
