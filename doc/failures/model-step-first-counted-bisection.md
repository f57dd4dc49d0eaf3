# Model step response starts at the wrong comparison

The sign-off run's loop bench at ss read model_error_pct = 187.47%. The model's step run
(`zebrel-model step`, the bench's ss tables, coarse 36, fine 38.3779, register 11 word 5757)
reported its first counted pair as comparison 34 after the warm restart, where the transistor
loop and the same model at fine 38.5273 count from comparison 3. Its error then rose from 304 ps
to 502 ps before it fell, since the reference was placed for comparison 34.

Cause: the scenario found the first comparison that the logic acts on by bisection over
comparisons 0 to 64, flipping one comparison at a time and looking for a code change within six
cycles. Bisection assumes that every comparison after the first counted one also moves a code.
In the unshifted baseline the errors are saturated from the start, so x can sit at a clamp, and a
flipped comparison there need not move a code. At fine codes 38.3779 and 39.0 the bisection stepped
past comparison 3.

Fix: the scenario scans the comparisons from the restart on and takes the first one that moves a
code, which is the definition it states. With the sign-off run's own ss trajectory and tables the
model then counts from comparison 3, and model_error_pct reads 7.6%. tt (13.2%) and ff (24.0%)
did not change.
