# Short oscillator windows of the model fit misread the ring with the divider running

## Seen
With zebrel_divider at N = 12, zebrel_retime and the loop's clk_fb and clk_half loads added to the
fit's oscillator deck, single ring periods at tt (band 22, fine 38 to 40, each held 60 cycles
after 5 ns, the sign-off run's cells) moved by -290 to +530 ppm from their mean, against
-90 to +90 ppm without the divider. The two-cycle windows that the fit used for its fine sweep
read anywhere from -190 to +270 ppm off the mean of the long hold, depending on where in the
divider's cycle they began.

| Window (cycles) | 2 | 3 | 4 | 6 | 12 | 24 |
|---|---|---|---|---|---|---|
| Spread about the 60-cycle mean (ppm) | -189 to +268 | -162 to +189 | -118 to +136 | -62 to +75 | -13 to +19 | -7 to +10 |

## Cause
The divider, the retime and the logic clock root draw their current in a pattern that repeats
every clk_fb cycle, and the supply's 1 ohm and 1 nH turn it into a pattern of ring periods with the
same repeat. Only a window of whole clk_fb cycles holds the pattern evenly.

## Fix
The fit measures each single fine code over exactly 12 ring cycles from the first falling edge
after it has settled, and the band ends and the sweep's other codes over exactly 3 cycles. The
single codes were cut from 17 to 9 (within 4 codes of the code for 600 MHz) to hold down the fit's
CPU time, which still rose from 285.6 to 478.7 s at tt with the sign-off run's header and cells.

## Not in the deck
The same hold with the reference receiver, its 50 MHz reference, the b mux and the ref_clk loads
added read 18 to 30 ppm lower, and with the detector and its output loads as well, 47 to 68 ppm
lower. These runs cost 40% and 76% more CPU time than the deck with the divider alone. The
reference in them runs free of clk_fb, so the detector compares at every phase and its TDC line
fires far more than near lock, and the detector's share is not what the loop sees. The fit leaves
all of them out.
