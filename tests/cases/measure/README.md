# Malformed input cases

These files are typed by hand. The waveform files follow the layout that ngspice's `wrdata` writes with `wr_singlescale` and `wr_vecnames`, and the trajectory files follow the `pair INDEX TIME_S ERROR_S` records that `zebrel-measure --trajectory` writes. The unit tests run `zebrel-measure` on each of them and expect a non-zero exit, one message on standard error that names the file, and nothing on standard output. The bench library's tests (tests/unit/test_bench_lib.py) read the waveform files through `read_columns` and expect an error too.

| File | Fault | Expected message |
|---|---|---|
| empty.txt | no bytes | file is empty |
| no_header.txt | data rows without column names | no header line |
| missing_column.txt | header lacks `v(b)` | header has no column 'v(b)' |
| garbled.txt | a field that is not a number, on line 3 | cannot read |
| short_row.txt | a row with three fields under a four-column header | has 3 fields |
| time_backwards.txt | a repeated time point on line 4 | does not increase |
| few_edges.txt | two clk_out edges in a 10 ns window | rising edges in the window |
| garbled_trajectory.txt | a letter O for a zero in the error of line 4 | cannot read the pair record's numbers |
| skipped_pair.txt | pair 2 left out | pair 3 where pair 2 was due |
| garbled_tables.txt | a letter O for a zero in the `tdc_threshold_s - 5` record of line 28 | cannot read the tdc_threshold_s record |

detector_tables.txt holds model tables typed with round figures (thresholds 50 ps apart where b is later and 60 ps apart where b is earlier) for the detector count and correction sign checks, and garbled_tables.txt is the same file with its one fault. Synthetic waveforms with known answers are not stored here, because the tests generate them in code.
