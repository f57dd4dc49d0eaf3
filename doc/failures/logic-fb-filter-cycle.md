# Filter cycle longer than 16 ns at ss

## Seen

With the combined error registered on the rising edge after the capture, the PI filter's path to x missed
16 ns by 2.9 ns at ss_100C_1v60 with a 5% derate, once placed (zebrel_fb alone). After the decode moved and
the four-term sum joined the filter's cycle, the miss was 1 to 2 ns on x and on the integrator. Placed in the
whole logic (make flow-place), x missed by 2.6 ns through the weight's shift mux, then by 0.4 ns with the
integrator in carry-save form, and the integrator missed by 1.2 ns once written back in binary.

## Cause

The filter multiplied the 9-bit error by a 38-bit aligned gain as nine shifted rows, added the integrator,
rounded and clamped, all through one carry-propagate adder and a compare. Yosys maps each adder as a
Brent-Kung tree that ABC turns back into maj3 chains, so one 38-bit add and clamp took about 9 ns, and the
carry-save integrator put two of them in series (its clamp where it was read, then x's). The flow's repair
at placement only sizes cells for slew and load.

## Fix

- The capture registers, for each channel, which weighted multiple of the gain each radix-8 digit of
  s (2 m + 1) takes, and its sign. x and the integrator both add these eight digit rows, the constant that
  completes the negations, the integrator and the band step, eleven words in five carry-save levels, so
  neither waits for the combined error.
- The integrator is binary again, exact in 2^-21 of a code, and clamped as it is written, so x's cycle has
  one carry-propagate adder.
- The adders and the two clamp tests (below zero, above 63.0) are written as Kogge-Stone prefix trees.
- Gains are aligned to 2^-21 per quarter of error, which is exact for the register's shifts of 0 to 15. A
  shift above 15, which the register cannot request, drops mantissa bits.

The whole logic then placed with 0.97 ns to spare on x and 0.37 ns on the integrator at ss.
