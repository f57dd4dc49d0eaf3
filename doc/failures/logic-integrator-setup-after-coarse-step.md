# Integrator setup miss after the carry rewrite

## Seen

After the filter's Kogge-Stone carries were rewritten as whole-vector levels and the closed-loop
measurement of the coarse step was added, `make flow-place` (run in build/flow-final2) read clk_fb
setup -0.475 ns at ss_100C_1v60 at feedback.pi.integrator[19]. The path starts at a digit select of
the capture (high_select[9]) and runs through the digit rows, the carry-save levels, the
carry-propagate adder, the clamp tests and the integrator's load mux. The logic before both
changes (build/flow-final) placed with 0.357 ns to spare at the integrator and 0.323 ns at x.

## Cause

The rewrite of the carries in zebrel_pi is the cause. Four placements by `bench/flow/place` at
ss_100C_1v60 read these worst clk_fb setup slacks on the filter (x and the integrator). The first is
build/flow-final2, the middle two ran on copies of rtl/, and the last is the fixed working tree.

| Carries | Band step | Synthesis cells | Worst filter setup |
|---|---|---|---|
| whole-vector | as committed | 16373 | -0.475 ns at integrator[19] |
| whole-vector | registered one cycle | 16413 | -0.505 ns at x[14] |
| bit by bit | registered one cycle | 16373 | +0.354 ns at x[6] |
| bit by bit | as committed | 15911 | +0.554 ns at x[9], +0.787 ns at the integrator |

The whole-vector form clears the low propagate bits that the bit-by-bit form leaves alone. The
carries are the same, but yosys and ABC map the two forms into different netlists, and the
whole-vector one lost 0.5 to 0.8 ns on the filter's path. The measurement made the band step's
select deeper (the worst path from a tracking register to the integrator had 0.90 ns of slack,
against 2.13 ns before), but registering the step did not recover the filter while the
whole-vector carries stayed.

## Fix

The carries are written bit by bit again, as before the rewrite, with a comment that says why. The
function does not change, and the random test of the adder against plain addition stays. Note
that the bit-by-bit form runs that test under Icarus much more slowly: `make rtl-test` took 11
minutes instead of 44 s, nearly all of it in tb_pi.

## Result

With the fix, `bench/flow/place` read a worst clk_fb setup of +0.133 ns at ss_100C_1v60, at
feedback.fine_decoder.held_fall[53], and +0.426 ns for clk_fb_low. Every clock met setup and hold
at ss_100C_1v60 and ff_n40C_1v95. `make rtl-test` passed 714 checks, `bench/logic/run` read
failures = 0, and the model's drift scenario with the ff table (`zebrel-model drift`, model)
read drift_excursion_ps = 47.92, unchanged.

A third form, whole-vector levels that keep the propagate bits below the span as the bit-by-bit
prefix does, was placed too (`bench/flow/place`, same flow). It read -1.031 ns at
feedback.pi.integrator[25] at ss_100C_1v60, so the bit-by-bit form stays. The random test of the
adder now draws 20000 sums in place of 200000, so that `make rtl-test` takes about 2.5 minutes.
The three planted adder faults that the test was checked against gave 565 wrong sums in 200000,
so 20000 sums still see about 56 of them.
