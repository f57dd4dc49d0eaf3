# Code load and filter start in separate applies

## Seen

In the first run of tb_apply, a wanted change and a code load requested in the same reference cycle
left as two applies ("load and change in 2 applies"). In the sequencer this is the step from the
measurement to the run state, so run = 1 would have reached clk_fb one handshake before the start
code, and the filter would have run for a few cycles from the last measurement code (tb_apply in make
rtl-test).

## Cause

zebrel_apply registered a load request into its pending flag first and compared only the
configuration when deciding to issue. The request was still on its way into the pending flag when
the configuration change made the apply leave, so the load waited for the next one.

## Fix

A load or clear requested in the current cycle now travels with the apply that leaves in that
cycle, together with any pending one. tb_apply checks that a change and a load requested together
give exactly one apply, and tb_sequencer checks that the start code of a cold start and the preset
codes of a warm start are requested with the filter already wanted on.
