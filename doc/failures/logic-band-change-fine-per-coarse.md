# Band change with a counted FINE_PER_COARSE

## Seen

The model's drift scenario (`zebrel-model drift`, tables fitted at each corner in
tests/cases/model/) locks one node from cold at N = 12 and then slows its DCO through a band
change. With the logic that tracked the band with the counted FINE_PER_COARSE, it read
drift_excursion_ps = 22.19 at tt, 35.90 at ss and 143.27 at ff, against the limit of 50 ps of the
band change excursion. At ff the measurement wrote 27.50 against 29.56 in the table. The figures
come from the model, built from the working tree with the logic before this change. The earlier
ss failure is described in the note "Band change excursion at ss".

## Cause

The cold-start measurement divides two clk_half counts over 2^CAL.window reference cycles, so one
count moves FINE_PER_COARSE by about four codes. The cold scenario reads errors of up to 3.94 codes
(ss), -3.43 (tt) and -1.80 (ff). A band change leaves that error on x and the integrator, and
inside the first TDC threshold only the integrator removes it, so the error ramps for tens of
cycles before the proportional path acts.

## Fix

After a cold start, the clk_fb domain measures the coarse step in closed loop before locked rises
and before band tracking starts. The steps are done in zebrel_track:

1. The lock detector's first lock after the start load marks the loop as settled. locked stays low
   at the port.
2. x is averaged over 256 cycles, and the coarse code is stepped once with the counted value, up
   from the upper half of the fine range and down from the lower half.
3. After 1024 cycles of settling, x is averaged over 256 cycles again. The difference of the two
   averages, rounded to a quarter code, becomes FINE_PER_COARSE for band tracking.
4. The coarse code steps back with the new value, the lock detector starts a fresh window, and
   tracking is on from then.

The lock detector is held clear from the first average to the return, so the measurement can raise
neither locked nor lol. A stopped channel with a weight, an x at 0 or 63.0 in the second average,
or a result outside 4.00 to 63.75 codes keeps the counted value. The measured value stays in use
until the next load, through applies that carry no load.

A warm start tracks at once with register 11, so a value that an integrator has stored is used as
it is. The sequencer tells the two apart by the track bit of the configuration, which it now sets
only in a warm start. With track low and run high, the clk_fb domain measures the step itself.

## Results

All figures are from the model, built by `make model-build` with this logic.

| Corner | drift_excursion_ps | drift_before_ps | drift_lol | cold_lock_us_worst | fine_per_coarse_error_codes |
|---|---|---|---|---|---|
| tt | 20.45 | 23.59 | 0 | 136.52 | -3.43 |
| ss | 19.26 | 18.66 | 0 | 136.68 | 3.94 |
| ff | 47.92 | 26.43 | 0 | 135.74 | -1.80 |

The cold figure fine_per_coarse_error_codes reads register 11, which still holds the counted value,
because the clk_fb domain has no path back to the register block. The measurement adds about 1600
reference cycles to a cold start (cold_lock_us_worst was 104.40 at ss before). In 100 seeded 2x2
starts at tt (`zebrel-model mesh2 --starts 100`) every start and restart was good, the slowest start
took 7816 cycles against 6219 before, and mesh_restart_neighbour_lol stayed at 76.

## Remaining error

The closed-loop step is exact for the part of the fine range that it crosses. A band change crosses
another part, and the DCO's fine steps are not uniform. At ff the node locked at fine 31.95, the
step measured 28.91 codes from there to fine 3.04, and the table gives 29.56 fine codes a coarse step at the band change (fine 59), so
the change still left 0.6 codes and read 47.92 ps. Longer settling (4096 cycles) gave the same
28.91, so the error is that of the DCO shape, not of the settling.
