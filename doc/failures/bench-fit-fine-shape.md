# Fine shape of the fit read within the divider's pattern

## Seen
With each oscillator point in its own run, the model's rows at tt moved more than its tables:
model_fine_per_coarse_error read -6.27 codes against 4.75 before (N = 12, slide 7, 28.75 measured
against 35.02), and model_band_change_excursion 30.2 ps against 20.4 ps (`zebrel-model cold` and
`drift` on tests/cases/model/tables_tt.txt of 9f4ada9 and on build/baseline/fit_before). The band
ends had moved by up to 919 ppm and the fine sweep of the target band by up to 193 ppm, while the
single fine codes held within 9 ppm.

## Cause
Two changes of the fit. The ends of the bands two codes from the target band had been dropped, and
the model's band search reads them: with them put back into the same tables, the error read -4.32
codes. The fine sweep of the target band was measured over three cycles, like the band ends, and
read 124 to 193 ppm away from the same codes over a whole clk_fb cycle. The model takes that band's
fine shape for every band, and with the sweep of the earlier tables put in, the excursion read
22.1 ps. Three-cycle windows of one code land on different parts of the divider's pattern from one
fit to the next, so the earlier tables carried the same error with another sign.

## Fix
The fit measures the two bands on either side of the target band again, and every code of the
target band over N cycles. On the tables of `make model-cases` with this fit the FINE_PER_COARSE
error read 3.64, -4.97 and -6.55 codes at tt, ss and ff, and the band-change excursion 40.13, 21.05
and 36.64 ps (`zebrel-model cold` and `drift`). The fit at tt then took 282 to 293 s of CPU with the
machine at a load of about 5 (build/exp/fit_final, make model-cases), against 218.5 s with
three-cycle sweeps at a lighter load, when the unchanged detector and clocks runs took 10 to 25%
less.

## Still open
model_limit_cycle_sweep reads 45.61 ps at ff on these tables (`zebrel-model sweep`, worst at N = 9,
fraction 0), over its 45 ps. The same tables with the three-cycle sweep of 9f4ada9 read 45.23 ps,
and those whole tables 44.90 ps, and the nominal-RC tables of 7d73bb2 45.39 ps, so the row sits
within 0.7 ps of its limit whatever the fit's windows. At N = 9 the model takes the fine shape of
the N = 12 band.
