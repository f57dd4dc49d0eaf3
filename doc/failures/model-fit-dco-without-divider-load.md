# DCO points of the model fit miss the divider's load

## Seen
Before the filter acts, the transistor step runs hold the fitted preset, so the clk_fb period of
those cycles gives the DCO frequency at the preset inside the loop. In every run it was lower than
the model tables give, by 278 ppm at tt, 185 and 140 ppm at ss and 245 ppm at ff (build/loop-gain),
and within the window's resolution at ff in the sign-off run. The model, started from the same
preset, then drifts ahead of the transistor loop by up to 6 ps a cycle until its integrator has
taken up the difference.

## Cause
Two effects add up. Single fine codes were run with the fit's oscillator deck (schematic, the
sign-off run's cells, each code held 24 cycles after 5 ns), once as the fit runs it and once with
the divider at N = 12, the retime and the loop deck's clk_fb and clk_half loads on the tree, as
zebrel_core has them:

| Corner, band, fine code | As the fit runs it (MHz) | With the divider's load (MHz) | Change (ppm) |
|---|---|---|---|
| tt, 22, 38 | 599.5829 | 599.5097 | -122 |
| tt, 22, 39 | 600.0383 | 599.9466 | -153 |
| ss, 36, 38 | 599.8646 | 599.7892 | -126 |
| ss, 36, 39 | 600.1819 | 600.0950 | -145 |
| ff, 12, 31 | 599.4374 | 599.3571 | -134 |
| ff, 12, 32 | 599.9626 | 599.8822 | -134 |

The divider, the retime and their clock loads slow the ring by 96 to 153 ppm at every corner (fine
codes 24 to 40 were run), through the tree and the shared supply. Which of the two paths carries
most of it was not separated. The fit runs the oscillator
without them. In addition, the fine sweep's points lie 8 codes apart, and the code-to-code steps
vary (0.52 to 0.66 MHz at ff), so at tt the preset 38.735 lies 137 ppm below the line the tables
draw between fine 32 and 40. The fit's own short windows (6 cycles after 1.5 ns) also read up to
111 ppm off the longer runs (tt, fine 40).

With the divider's load and single codes, the preset frequency matches the loop:

| Transistor run | Preset | Tables (MHz) | Single codes with the divider's load (MHz) | Loop, five cycles before the filter acts (MHz) |
|---|---|---|---|---|
| sign-off run, tt | 38.7354 | 600.0001 | 599.8308 | 599.8334 |
| sign-off run, ss | 38.3779 | 599.9999 | 599.9048 | 599.8891 |
| build/loop-gain, ss | 38.5273 | 600.0001 | 599.9504 | 599.9163 |
| sign-off run, ff | 32.1006 | 599.9997 | 599.9476 | 600.0053 |
| build/loop-gain, ff | 31.9521 | 599.9998 | 599.8570 | 599.8526 |

Five cycles resolve one dither half-cycle of the neighbouring code, 70 to 110 ppm, which covers
the remaining differences.

## Fix
The fit's oscillator deck now carries the divider at N = 12, the retime, the channel's a mux and the
loop deck's clk_fb and clk_half loads on the tree and the shared supply, in every oscillator run.
Each fine code within 4 of the code for 600 MHz is measured over exactly 12 ring cycles (see "Short
oscillator windows of the model fit misread the ring with the divider running"). From the sign-off
run's own presets, start errors and register 11, the model with the fixed step scenario and the
refitted tables reads as below against that run's transistor step data. The tables were fitted
with the sign-off run's header and cells at each corner.

| Corner | Preset | Tables (MHz) | Loop, five cycles before the filter acts (MHz) | model_error_pct |
|---|---|---|---|---|
| tt | 38.7354 | 599.8357 | 599.8334 | 4.9 |
| ss | 38.3779 | 599.9031 | 599.8891 | 10.0 |
| ff | 32.1006 | 599.9539 | 600.0053 | 9.8 |
