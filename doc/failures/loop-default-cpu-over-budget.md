# Step and settling runs over their CPU budget

The loop bench's default mode was sized to take about 25 CPU minutes (1500 s) a corner besides the
model fit. Its two runs at tt took 3016 s and 2323 s in their ngspice runs, on a machine shared
with other jobs:

| Run | Length | CPU, build/loop-default/tt | CPU, build/loop-default/tt-2 |
|---|---|---|---|
| start, every block on transistors | 0.17 us | 242 s | 180 s |
| step, every block on transistors | 0.94 us | 1293 s | 867 s |
| settle_start, fitted stand-ins | 0.17 us | 57 s | 85 s |
| settle, fitted stand-ins | 3.5 us | 1425 s | 1192 s |

The transistor detector, muxes and receiver keep the settling run near 340 to 410 s a microsecond. A
0.4 us run with the detector as a stand-in too (build/loop-default/cost-detector-standin, with the
stand-ins as written) took 47 s, about 117 s a microsecond, so the detector on transistors accounts
for about three quarters of the settling run. The step run costs 0.9 to 1.4 s a nanosecond, and its
first 117 ns repeat the start run, which only places the reference.

Three ways were found at first: placing the reference inside the step run
(stop before the first counted comparison, move the reference source, resume), which would save the
start run; a step run of 10 counted pairs for the count and sign alone, which would not serve the
40-pair model agreement; and a detector stand-in in the settling run, which the two-run method of
the specification does not ask for but which would leave the settling figures without the
transistor detector.

Fix: the third way. The settling run now has every analog block except the decap as a stand-in
fitted at the corner from the model tables (receiver, muxes and detector added, with the TDC
thresholds of both sides, the arbiter's switching point, the mux and receiver delays and the
detector's valid delay), and the step run stays the run on transistors alone. At tt
(build/loop-final/tt) the settling run took 265 s and its start run 21 s, against 1192 s and 85 s,
and it read the same loop figures within 1 ps (static phase error -0.3 ps against -1.3 ps, limit
cycle 36.0 ps against 36.0 ps, spur -55.9 dBc against -55.6 dBc). The step run is unchanged and
took 1050 s there, so the four loop runs took 1463 s, within the 1500 s, and the bench 1738 s with
its fit.

With the calibrated register 11 and all three corners running at once (runs build/loop-gain/C),
the bench took 2210, 2161 and 2637 s with its fits at tt, ss and ff, over the 30 CPU minutes a
corner at ff. The start run (277 to 350 s) and the step run (1027 to 1404 s) dominate.

## Merged DCO units in the step run

The step run then took 985 s at tt and 1286 s at ff (build/loop-check, schematic). Until the
filter acts the coarse code holds, and within the 40 pairs the fine code moves by only a few codes,
so the units of one stage, kind and enable level lie in parallel. The bench writes the DCO again with
one unit of multiplier m for each such group, ties the group's enables together, and keeps the fine
units within 12 codes of the preset apart. It checks that the enables of every merged group kept one
level to the end of the run, and fails otherwise. From the same presets and reference delay the
merged step run (build/loop-final2) took 660 s at tt and 724 s at ff, on a machine with about eight
runs at once:

| Corner | First pair, merged against whole (ps) | Largest difference over 40 pairs (ps) | RMS difference (ps) | model_error_pct, merged and whole |
|---|---|---|---|---|
| tt | 297.70 against 297.60 | 0.33 | 0.14 | 9.50 and 9.53 |
| ff | 295.97 against 295.13 | 16.6 (pair 13) | 8.4 | 4.94 and 9.41 |

At ff the merged ring reached the first counted pair 0.85 ps later, about 7 ppm over 117 ns, which
is the size of the change that another time step gives. From pair 7 on, where the error falls
through the first TDC thresholds, the two loops read different counts and part by up to 17 ps, as
any two loops do whose start differs by a picosecond. ss was not compared.
