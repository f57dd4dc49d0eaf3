# Start error taken from a probe run and never checked

The loop bench set the reference delay from a separate 45 ns probe run so that the first counted
reference edge led clk_fb by 300 ps, and it never read that error back from the closed-loop run
itself (review of the first loop, finding F5). The bench library's `read_columns` also skipped a
row with the wrong field count without a word, so a damaged waveform could still give figures.

Fix: `zebrel-measure --start-after SECONDS` prints the error a - b of the first counted pair after
that time as start_error_ps, read from the closed-loop run, and the bench fails the run when it
lies outside 300 +- 50 ps. `--trajectory` writes that pair and the 39 after it for the model
comparison. `read_columns` now refuses a row with the wrong field count, a field that is not a
finite number and a time that does not increase, as the C++ reader does, and its tests read the
same hand-typed cases as the tool's.
