# Band ends of the fit read the supply's settling after the ring starts

## Seen
With each oscillator point in its own run from the held ring, and the window starting one period
after the ring starts, the fit's band ends at tt read up to 1492 ppm below the chained runs before
them (coarse 40, fine 0), while the single fine codes near 600 MHz agreed within 6 ppm.

At coarse 40 (814 MHz) the three-cycle windows from the second, third and fourth falling edge read
865, 617 and 286 ppm below the mean of cycles 10 to 40. At coarse 22 (600 MHz) and coarse 0 (285 MHz)
every window after the first period lay within the divider's pattern.

## Cause
The ring draws its whole current from the first cycle on, and the supply's 1 ohm, 1 nH and decap
settle over about 4 ns, which is one period at the low bands and five at the high bands. On top of
that, the divider's current pattern moves three-cycle windows by up to about 800 ppm at the high
bands (coarse 40 to 63 at tt) and 160 ppm at 600 MHz.

## Fix
Each window starts at the first falling edge of the ring node after 4.3 ns. Against the chained runs
of revision 7d73bb2 at tt, the band ends then read within 919 ppm (coarse 40, fine 0) and mostly
within 200 ppm, the fine sweep within 193 ppm and the single fine codes within 9 ppm, which is the
spread of each window under the divider's pattern (tests/cases/model/tables_tt.txt against
build/baseline/fit_before). The tables' detector, divider and receiver records did not change and
the tree delay moved by 0.03 ps. A window of N cycles would remove the pattern at about twice the
first pass's CPU, and the band ends away from the target band serve only the band search and band
changes, where 1000 ppm is about a sixteenth of a coarse step.
