# Unlocked sweep run at ss, not reproduced

A run of the model's sweep at ss with the committed table (tests/cases/model/tables_ss.txt) was
reported to read 9741 ps peak to peak at N = 9, with one of its 16 runs not locked in the window
(fraction 0.5625). That run is not kept, so its command line, its build of the model and the state
of the logic it Verilated are not known.

## Runs made to reproduce it

Every run below is `zebrel-model sweep` (16 fractions, 1024 cycles settled, 1024 measured) unless
the table says otherwise. The logic is the committed RTL, except in the earlier development builds,
whose logic is not recorded.

| Run | Table | N = 9 (ps) | Worst over N = 9 to 15 (ps) | Unlocked runs |
|---|---|---|---|---|
| model as it is now | committed ss | 33.45 | 34.17 (N = 15) | 0 |
| same, 64 fractions (`--fractions 64`) | committed ss | 33.45 | 34.78 (N = 10) | 0 |
| same, inside `zebrel-model all` | committed ss | 33.45 | 34.17 | 0 |
| same under valgrind memcheck | committed ss | 33.45 | 34.17 | 0, and no memory error |
| model of the last commit, built apart | committed ss | 33.43 | 34.17 | 0 |
| 20 earlier development builds of the model | committed ss | 33.43 to 33.45 | | 0 in every one |
| `--logic-delay 0` and `0.8e-9` | committed ss | | 33.92 and 33.74 | 0 |
| `--gain-scale 8`, `16`, `32` | committed ss | | 21.64, 31.12, 55.83 | 0 |
| `--kp 67`, `--kp 49`, `--ki 129` | committed ss | | 28.62, 22.62, 34.08 | 0 |
| model as it is now | ss fitted again through bench/local (`make model-fit CORNER=ss`) | 33.44 | 33.63 | 0 |
| model bench, `signoff sim signoff/zebrel.toml model --corner ss` | ss fitted by that bench | 31.95 | 33.46 (N = 12) | 0 |

The last two tables come from the TDC netlist whose toggle is clocked by b. The sweep with the
committed tt and ff tables gave no unlocked run either (42.34 and 80.34 ps worst).

## Status

The unlocked run was not reproduced, and no cause has been found in the model. The sweep is
deterministic (repeats gave the same figures apart from the CPU time), and valgrind found no read of uninitialised
memory, so a difference of build or input is the likely source, not a random draw. Every sweep
run that is not locked in its window, or raises lol, prints one line with N, the fraction, the
peak to peak, the band changes, the largest detector error, STATUS and the codes. Keep the
command line, the table and the log of the model bench when it appears again, and rerun that N
and fraction alone to trace it.
