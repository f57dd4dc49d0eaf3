# Unknown detector outputs reached STATUS during the band search

## Seen

The reset test now runs clk_fb and clk_half at the N = 15 phases of the divider from time 0, with
bb, toggle, the TDC words and mesh_locked unknown through the band search. On the old logic rdata
was unknown in 6100 of 170700 samples, every one a read of STATUS or ERROR.

## Cause

zebrel_capture sampled the detector at every falling edge of clk_fb, whether or not the filter
ran. During the band search the detector compares clocks that are far from lock, and its outputs
are of no use, but the unknown values went through the stopped flags and the combined error into
the status snapshot.

## Fix

The capture reads the detector only while the filter runs, and holds its reset values (every
channel stopped, nothing weighed) otherwise. A channel also reads stopped until it has been
captured twice after the filter starts, so its toggle is judged against a real sample. STATUS
bits 12:9 therefore read 1111 and ERROR reads 0 while the filter is off. tb_capture checks that
unknown inputs leave no unknown output while the capture is disabled, and that the first capture
after it is enabled reads stopped. tb_reset then passes with no unknown output in any sample.
