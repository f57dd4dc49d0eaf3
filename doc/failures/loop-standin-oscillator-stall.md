# Stand-in loop stalled at its first oscillator edge

The first stand-in loop at tt (every block behavioural, logic in d_cosim) stopped advancing at
2.658 ns. ngspice cut its step to about 10 fs at the first rising edge of the behavioural
oscillator and made no progress in five minutes.

Cause: the stand-in oscillator was the analog `square` code model with 60 ps edges, scaled to the
supply by a B-source. With a 30 ps largest step its edge breakpoints and the step control fought
each other.

Fix: the stand-in oscillator is now the digital `d_osc` model behind a `dac_bridge` whose high level
is the corner's supply. The 45 ns start-up run then took 9 s.
