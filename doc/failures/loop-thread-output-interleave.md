# Figure line split by a progress line of the other run

At ff (build/signoff-loop/ff2) the sign-off command read settle_standin_fine_step_mhz as no number,
because its line in the bench's output stream read "settle_standin_fine_step_mhz = 0.6502[loop]
building the step_logic logic ...".

Cause: the step and settling runs go in two threads. The settling thread printed a figure on
standard output while the step thread printed a progress line on standard error, and the sign-off
command reads both streams as one.

Fix: every figure and progress line of the loop bench leaves under one lock (show and tell in
bench/loop/closed_loop.py), the DCO unit merger's line included. The row figures were printed after
both threads had ended, so no row was read wrong.
