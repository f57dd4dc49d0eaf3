# Detector comparisons of the model fit closer than the TDC line clears

## Seen
A trial of the fit's first detector sweep at ss with one comparison every 4.5 ns (inputs high
for 3.2 ns and low for 1.3 ns, run outside the bench with the last tap of the TDC line saved)
read counts that were too high in 55 of 65 comparisons. With b leading by 72 ps it read 2 where
7 ns comparisons read 0, and with b lagging by 288 ps it read 5 where they read 3. Every check of
the fit passed: no output changed after an input fell, every output sat at a rail when read, and
the toggle flipped at every comparison.

## Cause
The TDC line falls slowly by design, and at ss its last tap crossed half the supply about 2 ns
after the later input fell. With 1.3 ns of low time the line had not cleared when the next start
edge came, so the sampling flops caught taps that were still high. The fit had no check that
looks at the line itself.

## Fix
The fit saves the last tap of the TDC line (`xdet.xtdc.tap7`) and fails when it is above a tenth
of the supply just before the next comparison. The first detector run holds the inputs and leaves
the line enough time for ss (3.0 ns after the later edge and 3.2 ns after the later fall). The
later runs take the settling and clearing times that the first run measured, with 15% and 150 ps
of margin.
