# Settling figures scattered with the solver's time points

The settling run of the bench as it stood before review G1 (every analog block but the decap a
fitted stand-in, no logic loads, 3.5 us from a 300 ps start) gave figures that depended on the
solver's time points, because every stand-in reads an edge at a time point. A reference 0.1 ps later
or a largest step of 29 ps instead of 30 ps moves them by as much as leaving out the logic loads
does. Every run below is the settling run at tt from the presets of build/loop-cpu/tt (fitted
stand-ins, 3.5 us, window the last 1.5 us), measured by zebrel-measure as the bench does. The runs
with the loads are in build/loop-cpu/tt-settle-loads and the variants in
build/loop-cpu/tt-settle-scatter.

| Settling run at tt | static_phase_error_ps | ref_spur_dbc | limit_cycle_pp_ps | start_error_ps | CPU (s) |
|---|---|---|---|---|---|
| with the loads, reference from its own settle_start run | 0.77 | -62.5 | 34.3 | 299.0 | 348 |
| with the loads, reference 0.1 ps later | 0.30 | -63.0 | 32.4 | 299.4 | 357 |
| with the loads, reference 0.2 ps later | -0.82 | -63.0 | 29.5 | 299.4 | 316 |
| with the loads, 29 ps largest step | 0.59 | -61.5 | 31.0 | 301.9 | 290 |
| without the loads, as the bench runs it (build/loop-cpu/tt) | 0.07 | -72.9 | 28.3 | 298.7 | 128 |
| without the loads, reference 0.1 ps later | 0.84 | -68.0 | 34.9 | 297.8 | 126 |
| without the loads, reference 0.2 ps later | 0.47 | -60.4 | 36.5 | 298.7 | 122 |
| without the loads, 29 ps largest step | -0.15 | -62.8 | 36.1 | 299.4 | 118 |

A settling figure is therefore known to about 1 ps of static phase error, a few ps of limit cycle
and several dB of spur, and a change to the settling deck cannot be shown to move them by less.
Without the loads the limit cycle spans 28.3 to 36.5 ps and the spur -72.9 to -60.4 dBc, against
29.5 to 34.3 ps and -63.0 to -61.5 dBc with them, so the spread may be somewhat wider. Every run
meets the specification's limits (50 ps, -33 dBc, 45 ps).

Cause: an input bridge sees an edge only at a time point of the analog solver, so every net that a
stand-in read carried up to a time step of error, and the loads, the reference delay and the largest
step all moved the time points.

Fix: the settling run now keeps the receiver, the muxes and the detector on transistors, so the
detector compares analog edges, and the only net that stand-ins read through a bridge is the tree,
with 2 ps edges. The scatter of the present settling run against the simulator step is measured by
`make loop-fine-step` (review F4) and recorded in doc/loop_whole_runs.md.
