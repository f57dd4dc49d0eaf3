# Limit cycle at ff set by the first TDC threshold

The model's sweep with the fitted ff table (tests/cases/model/tables_ff.txt,
`zebrel-model sweep`) gave 65.9 to 80.3 ps peak to peak over N = 9 to 15, against 31 to 42 ps at
tt and 31 to 34 ps at ss and the limit of 45 ps. The table's first TDC threshold lies at 11.4 ps
(b late) and 14.4 ps (b early), against an LSB of 47.9 ps.

## Cause

Inside the first threshold the detector reads e = +-1, and beyond it +-3. The ff limit cycle
swings the error by more than 12 ps either way, so nearly every comparison crosses the first
threshold and the proportional path takes three times the step it takes at tt and ss, where the
first threshold is one LSB (44 to 48 ps at tt, 72 ps at ss). With 2.5 cycles of latency the
larger steps feed a larger cycle.

Each experiment below changes one thing in a copy of the ff table or through the register bus,
and runs the whole sweep (16 fractions, 1024 cycles measured).

| Change at ff | N = 12 (ps) | Worst over N = 9 to 15 (ps) |
|---|---|---|
| none | 65.9 | 80.3 |
| first threshold 14 ps on both sides | 60.2 | 76.5 |
| first threshold 16 ps | 50.5 | 67.6 |
| first threshold 18 ps | 36.4 | 46.0 |
| first threshold 22 ps | 36.3 | 46.1 |
| first threshold 30 ps | 36.3 | 45.8 |
| first threshold one LSB (47.9 ps) | 35.4 | 45.8 |
| gain scale 1.0 in place of the measured 0.69 (`--gain-scale 16`) | 100.3 | 128.7 |
| gain scale 0.5 (`--gain-scale 8`) | 42.0 | 63.7 |
| KP 3 x 2^-4 (`--kp 67`) | 43.1 | 54.7 |
| KP 1 x 2^-3 (`--kp 49`) | 23.7 | 36.6 |
| KI 1 x 2^-8 (`--ki 129`) | 64.8 | 76.0 |
| one cycle more latency (detector_valid_s + 20 ns) | 91.2 | 102.0 |

The first threshold sets the ff cycle: from 18 ps up the cycle at N = 12 falls to 36 ps, and the
integral gain does not matter. The gain scale of 0.69 already lowers the cycle, and one more cycle
of latency raises it by a third.

## Fix

The smallest change that brings N = 12 under 45 ps is a first threshold of 18 ps or more at ff,
about 0.4 LSB. The TDC netlist with a narrow pfet in its start stage, which delays the rising
start to hold the first threshold away from zero, was fitted at ff by the loop bench's split run
(schematic, first threshold 32.5 and 31.5 ps). That table gives 37.3 ps at N = 12 and 36.2 to
43.4 ps over N = 9 to 15. The committed ff table must be fitted again (`make model-cases`) before the sweep
row shows it. A lower KP also meets N = 12 (3 x 2^-4 gives 43.1 ps) but not N = 9 (54.7 ps), and
would change the loop's bandwidth and margins, so it was not taken.
