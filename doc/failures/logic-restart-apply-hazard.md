# New settings sent ahead of a restart's load

## Seen

The model's step scenario wrote reference mode and restart in one CTRL write while the node ran in
unidirectional mode. The new weights reached the clk_fb domain with the filter still running, three
to five cycles before the restart's load, so the filter acted on the first comparisons and then lost
what it had gained when the load reset x and the integrator (failure note "Model step response
reloaded its codes after the filter had started").

## Cause

A CTRL write changes the mode, weights or gains and raises restart on the same ref_clk edge. The
sequencer reaches OFF, which holds the apply, only on the next edge. In the cycle between, zebrel_apply
saw the new settings differ from the staged ones and sent them on their own with run still high. A
disable written with new settings had the same gap.

## Fix

The sequencer's hold is now high while restart is asserted or enable is low, as well as in OFF, so a
restart leaves as one apply with its load. tb_sequencer checks hold in the cycle of a restart and of
enable falling (both checks missed before the fix, make rtl-test). With the committed tables the
model's mesh start counts did not change (500 at tt, 498 at ff), while the mesh4 and sweep
scenarios, which restart with new settings, moved by a few ps (sweep worst 42.56 against 42.50 ps
at tt, model, zebrel-model all).
