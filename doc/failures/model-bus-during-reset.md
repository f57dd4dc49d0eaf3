# Register writes lost in reset in the loop model

The first cold starts of the model at N = 9 and 15 settled on the 600 MHz band (coarse 22) and
locked as if N were 12. The unreachable target at N = 15 ran to the end of its budget without
cal_fail.

Cause: the model's register bus began its writes at the first reference edge, while rst_n and
then the register block's reset synchroniser still held the registers in reset. DIV and the
restart in CTRL were lost, and the node ran the cold start that the reset values start (ENABLE 1,
DIVIDE 12).

Fix: the bus waits three reference cycles after a node's reset release before its first
operation, and every scenario stops with an error when a node raises bad_write after being
programmed. The cold starts now lock at coarse 11, 22 and 34 for N = 9, 12 and 15, and the
unreachable target raises cal_fail.
