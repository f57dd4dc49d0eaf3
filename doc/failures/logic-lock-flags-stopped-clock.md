# Lock flags held by a stopped clk_fb

## Seen

A locked node that is disabled (CTRL enable = 0) stops its oscillator, and with it clk_fb. The
locked port and STATUS bit 0 stayed at 1, and lol never rose. The new reset test (tb_reset, `make
rtl-test`), which stops clk_fb and clk_half after lock, missed on the old logic: lol had not risen
32 reference cycles after the last clk_fb edge, locked stayed high, and STATUS read 0x1c51 after
the disable and 0x1c75 (locked, state 7) after a restart that timed out.

## Cause

locked and lol came straight from zebrel_lock, whose flops run on clk_fb, and STATUS took them
through the clk_fb snapshot. Neither can move once clk_fb stops.

## Fix

zebrel_flags qualifies both flags on ref_clk. locked reads 1 only in the run states, while the
clk_fb flag is 1 and the band counter's Gray count keeps advancing. A count that has not changed
over 4 samples raises lol once locked has risen in the current start, and the next start clears
it. STATUS bits 0 and 1 read the same flags. The band counter gives the stall flag, with a test in
tb_band_counter: no flag at 24.97 to 25.03 MHz, and the flag 6 cycles after clk_half stops.

After the fix tb_reset sees lol 6 reference cycles after the last clk_fb edge, and the logic
bench's disable case (model, nominal design table) sees locked fall 2 cycles and lol rise 7 cycles
after the write, on the ports and in STATUS. Before the fix the disable case missed both.
