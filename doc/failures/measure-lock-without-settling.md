# Lock judgement passed an unsettled window

The review of the first loop (finding F1) showed that `zebrel-measure` read locked = 1 for a
detector error that ramped from -90 ps to 0 over the window with no limit cycle, and gave that
ramp as a 66.6 ps limit cycle. The ss limit cycle of the first corner runs (44.98 ps against the
45 ps limit) came from a window whose error still moved from -40 ps to 0.

Cause: locked asked only that every pair lay within the 100 ps lock bound and that the window held
at least its expected pair count. That count is one less than the window's reference periods, so
a window that lost one clk_fb pulse still passed.

Fix: locked now also needs a settled window. The pairs are split into four equal blocks whose
error means must agree within 20 ps, the straight line fitted to the error may change by at most
25 ps over the window, and every clk_fb interval that touches the window must lie within 500 ps of
one reference period (a gap at the end of the data counts too). A limit cycle of 48 ps peak to
peak with a period of up to 20 reference cycles stays inside the first two bounds at any phase,
and the -90 ps ramp reads 68 ps of spread and 90 ps of drift. The tool prints the figures as
settled, settling_spread_ps, settling_drift_ps, settling_slope_ps_per_us and worst_interval_ps.
The unit tests hold the ramp in both directions, a dropped, a dropped last and an extra clk_fb
pulse, a 45 ps square limit cycle, a 48 ps square at its worst phase and a sigma-delta dither.

On the transistor loop at tt (run build/loop/tt-n12, schematic) the settled part of the run, from
1.5 us to 2.5 us, reads 6.2 ps of spread and -6.5 ps of drift. The bench's window from 1.0 us
still holds the end of the pull-in and reads 41.7 ps and 48.6 ps, so that run reads locked = 0
(see loop-slow-tail-in-window.md).
