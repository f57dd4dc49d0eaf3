# Malformed waveform cases

These files are typed by hand in the layout that ngspice's `wrdata` writes with `wr_singlescale` and `wr_vecnames`. The unit tests run `zebrel-measure` on each of them and expect a non-zero exit, one message on standard error that names the file, and nothing on standard output.

| File | Fault | Expected message |
|---|---|---|
| empty.txt | no bytes | file is empty |
| no_header.txt | data rows without column names | no header line |
| missing_column.txt | header lacks `v(b)` | header has no column 'v(b)' |
| garbled.txt | a field that is not a number, on line 3 | cannot read |
| short_row.txt | a row with three fields under a four-column header | has 3 fields |
| time_backwards.txt | a repeated time point on line 4 | does not increase |
| few_edges.txt | two clk_out edges in a 10 ns window | rising edges in the window |

Synthetic waveforms with known answers are not stored here, because the tests generate them in code.
