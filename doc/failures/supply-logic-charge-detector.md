# Logic clock charge moves the detector's first threshold

## Seen
With the logic's clock charge drawn from vdd, the loop bench at tt read model_error_pct 13.72% in
its first run and 13.16% after the toggling flops were cut to one group a clock edge (figures in
build/supply/runs/loop-tt-2.command.log), against 7.30% in the sign-off run of revision fdbd1f6.
The first run's step deck, run again from the same fit with split supplies and without the logic's
flops, read 6.06% (build/supply/attrib/step_noload, against step_full). The pull-in matched the
model in both runs. After the overshoot the transistor loop sat up to 20 ps further below zero with
the flops than without them.

## Cause
The clock tree roots take their charge within tens of ps of the clk_fb and ref_clk edges, while the
detector on the same vdd compares those edges. Read at the falling clk_fb edge, the transistor TDC
gave a count of 0 up to -66 ps and 1 from -68 ps with the flops, and switched between -61 and -63 ps
without them (build/supply/attrib/counts.py on both runs). The model's table from the detector fit, whose deck draws no logic charge, puts that
threshold at -59.6 ps. The tail sits between those thresholds, where e = -1 and e = -3 differ by
a factor of three in the correction.

## Fix
None in the supply design. The row still holds at tt. The detector fit would need the logic's
clock loads on its supply for its table to see the same threshold, or the detector would need a
supply apart from the logic's clock current.
