# Band change excursion at ss

The model bench at ss (`signoff sim signoff/zebrel.toml model --corner ss`, tables fitted by that
bench from the TDC whose toggle is clocked by b) read drift_excursion_ps = 85.01, over the limit of
50 ps of the band change excursion. The same bench read 22.19 ps at tt. After the tables were
fitted again from the final TDC netlist, the bench read 22.19 ps at tt, 85.01 ps at ss and
124.18 ps at ff, where the measurement wrote 27.50 against 29.40 in the table (an error of -1.90
codes). At tt the measurement was 1.03 codes off (30.25 against 31.28), yet the excursion stayed
at 22 ps, because the first TDC threshold there is 37 ps and the proportional path takes over
early. The figures come from the model.

## Failing case

The drift scenario locks one node from cold at N = 12 and then slows its DCO by one fine code every
256 reference cycles. At ss the cold start ended at coarse 36, fine 38, and the measurement wrote
FINE_PER_COARSE = 31.50. The DCO table gives 30.97 fine codes a coarse step where the band changes
(coarse 36, fine 59 to 60), so the step that band tracking applies to x and the integrator is
0.53 codes too large.

Band tracking moved the codes from 36/59 and 36/60 to 37/28 and 37/29 at cycle 10675 of the
drift. The north error (t_a - t_b) was between -9 and +16 ps before it. After the step it rose by
about 1.5 ps a cycle to 85.0 ps, 40 cycles later, and came back below 10 ps after about 80
cycles. lol stayed low. Nearly every comparison of that ramp read a TDC count of 0, because the
first TDC threshold of the ss table is 84 ps. The loop therefore saw e = +1 alone, and only the
integrator (1 x 2^-7 times the gain scale of 1.44, 0.011 codes a cycle) removed the 0.53-code
step. The model follows the logic and the tables here, and no fault was found in it.

## Runs

A copy of the model was built with the drift scenario able to restart the node warm, from its
locked codes, with a given FINE_PER_COARSE field. Every run uses the same ss table and N = 12, and
the true value at the band change is 30.98.

| FINE_PER_COARSE written | Error against the table (codes) | drift_excursion_ps | drift_before_ps |
|---|---|---|---|
| 29.50 (118) | -1.48 | 125.34 | 19.70 |
| 30.00 (120) | -0.98 | 93.46 | 19.70 |
| 30.50 (122) | -0.48 | 25.46 | 19.70 |
| 31.00 (124) | +0.02 | 19.30 | 19.70 |
| 31.50 (126), as measured | +0.52 | 84.69 | 17.30 |
| 32.00 (128) | +1.02 | 103.10 | 19.70 |
| 32.50 (130) | +1.52 | 158.01 | 19.70 |

The excursion stays under 50 ps only for an error of about 0.5 codes or less, and less than that
on the upward side. The cold scenario at ss shows what the measurement gives: values such as 36.00,
34.25, 31.50, 29.75, 29.00 and 24.25 against 29.2 to 35.0 in the table, a worst error of -5.10
codes. The measurement divides two counts of clk_half over 1024 reference cycles, about 8 counts
for a coarse step and 17 for the fine span at N = 12, so one count moves the result by about four
codes.

## Cause and fix

The cause lies in the logic, in how FINE_PER_COARSE is measured, and in the ss detector, whose
84 ps dead zone leaves the loop to the integrator alone at the size of error that the limit
allows. The band change needs FINE_PER_COARSE within about 0.4 codes of the true step at ss, and
the open-loop count measurement gives about four codes.

The logic could measure the coarse step in closed loop, as the design review proposed for the
band hop: once locked, step the coarse code once, let the loop settle and store the change of the
integer and fractional code, which the integrator holds to 2^-21 of a code. It could also refine
the field after every band change from the settled change of the integrator. A longer window
(CAL window 12) alone makes the count step about one code, which is still too coarse. A smaller
first TDC threshold at ss would shorten the ramp but does not remove the step.
