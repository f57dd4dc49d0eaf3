# Arbiter offset bench

bench/arbiter/run is the sign-off bench `arbiter`. It measures the switching point of the arbiter
with the channel's input paths as the core has them. mux_a takes clk_fb on both inputs, and mux_b
takes b on the leg that the select chooses (in1, the reference, at sel = 1, and in0, a neighbour,
at sel = 0) with its other leg held low through 1 kohm. Each source drives its mux pins through
1 kohm with 100 ps tanh edges, the select comes through the logic's drive, bb drives one minimum
inverter, and the supply comes through 1 ohm and 1 nH with a MIM capacitor. The sign-off command
runs the bench once for every corner and mismatch sample, and the extracted arbiter replaces the
schematic through `$SIGNOFF_NETLIST` once it has a layout.

The TDC is not simulated. In its place tdc_input.spice loads both mux outputs with the TDC's input
gates, the gates that those drive, and their wire estimates, 40 devices against the TDC's 268. With
the whole TDC a sample took four times the CPU (30 s against 7 s at tt).

## How a run finds the switching point

offset.spice runs one transient for each mode, reference first. Each transient holds twelve
comparisons. In each one a rises, b rises after the skew that the comparisons so far have set, both
stay high until bb has settled, and both stay low until the arbiter has reset. A behavioural sample
of bb in a 100 ps window after it settles sets one bit, and the skew of the next comparison is the
sum of the bits' signed weights.

| Comparisons | Step of the skew | Purpose |
|---|---|---|
| 1 to 10 | 64 ps, halved each time down to 0.125 ps | successive approximation from the sources' own skew, reaching 127.9 ps either side, so a planted layout fault is still measured |
| 11 and 12 | 0.2 ps, up after bb high and down after bb low | dither about the switching point |

bb high means that b came first. The dither settles at once into two skews 0.2 ps apart, one read
after a late b and one after an early b (178 of 180 trial dithers of four comparisons repeated
their first two skews), and the bench reports their mean. It falls between the switching points
after a late and an early b, within half their difference and 0.1 ps of their mean. At the mux pins
b leads a by about 1.6 ps more than at the sources, because a's pin carries both inputs of mux_a.
The run refers the mean to the pins with that lag averaged over all twelve comparisons, because one
crossing read between time points 20 ps apart is off by up to 0.1 ps.

The largest time step is 20 ps (note "Arbiter switching point moved with the time step"). A
comparison waits 3.8 ns from the rising edges to the sample at ss, which holds bb (2.47 to 2.57 ns)
with a quarter to spare below 85% of the wait, and stays low for 2.6 ns. The strobe falls 1.9 ns
after a and b with nominal devices at ss, so it has fallen about 0.6 ns before the next race. The
runner scales both waits by 0.75 at tt and 0.6 at ff, where the strobe falls after 1.4 and 1.0 ns.

The run fails if bb lies between the rails at either end of its window or changes within it, if
bb changes later than 85% of the wait, or if the approximation ends within 0.125 ps of its reach.

## Figures

| Figure | Meaning |
|---|---|
| offset_ps | b delay after a at the mux pins at which bb flips, the dither's mean, reference mode (row arbiter_offset) |
| offset_neighbour_ps | the same in neighbour mode (row arbiter_offset_neighbour) |
| bb_delay_ns | latest change of bb after the rising edge of a at its source |
| bench_cpu_s | CPU of the bench and its ngspice run |

## Results

Each row holds mean minus and plus 3 sigma of 30 samples within 20 ps at tt, ss and ff. These come
from the schematic, with `signoff sim signoff/zebrel.toml arbiter --corner CORNER --samples 30 -j 3`
at each corner (runs kept in build/arbfast/signoff), three samples at once on a shared machine.

| Corner | Mode | Mean (ps) | Sigma (ps) | Mean - 3 sigma (ps) | Mean + 3 sigma (ps) | Row |
|---|---|---|---|---|---|---|
| tt | reference | 0.01 | 6.31 | -18.91 | 18.94 | met |
| tt | neighbour | 0.95 | 6.44 | -18.37 | 20.27 | missed |
| ss | reference | 0.22 | 8.56 | -25.45 | 25.90 | missed |
| ss | neighbour | 1.31 | 8.46 | -24.07 | 26.69 | missed |
| ff | reference | -0.16 | 4.77 | -14.46 | 14.15 | met |
| ff | neighbour | 0.58 | 5.03 | -14.52 | 15.67 | met |

The misses are those of the search bench that came before (note "Arbiter offset over its limit at
ss, and in neighbour mode at tt"). bb changed 1.85 to 1.92 ns, 2.47 to 2.57 ns and 1.37 to 1.43 ns
after the rising edge at tt, ss and ff. A sample took 7.9, 9.6 and 6.0 s of CPU on average at tt,
ss and ff, 707 s for the 90 samples, against 3466 s for the search bench (note "Arbiter offset bench
over its CPU aim").

On five samples at tt and five at ss (seeds 1 to 5) the readings differ from the search bench's by
0.06 to 0.64 ps, and by more than 0.5 ps in three samples (note "Arbiter bench and search bench
disagree by up to 0.64 ps").

## Commands

| Command | What it runs |
|---|---|
| `signoff sim signoff/zebrel.toml arbiter --corner tt --samples 30 -j 3` | the 30 samples at tt as the sign-off command runs them, into build/signoff/zebrel.sim.arbiter |
| `bench/local tt bench/arbiter/run` | one run with nominal devices at tt, into build/local/arbiter/tt |
