# Settling run refused at ss by its own placement check

The settling run first checked that its fine code stayed in the dither band of its preset (enable
c + 1 not rising, enable c - 1 not falling) for four reference cycles after the placement, to show
that the filter had not acted on a comparison made before the reference was placed. At ss
(build/signoff-loop/ss2, stand-ins and transistor detector) the run stopped with "the fine code
left its dither band at 193.87 ns, before 201.22 ns", although its trajectory settled from 15.7 ps
as at the other corners.

Cause: the sweep's worst fraction at ss lay near a code boundary, so the integrator held c plus a
few hundredths, and the first correction of the 20 ps start error (Kp e, a third of a code at the
ss gain scale) already took the code below c.

Fix: the run now requires the fine code to stay within one code below and two above its preset
integer code through the whole run. Near lock Kp e moves it by at most 0.36 code at the largest
gain scale, while a comparison with the reference nanoseconds off saturates the detector and moves
it by 2.6 codes or more at the smallest. The ss run then passed (build/signoff-loop/ss3).
