# Settling window too short for the limit cycle

The settling run first measured a window of 0.8 us (40 comparisons, three periods of the 13-cycle
limit cycle at tt) to keep it short. At tt it read a limit cycle of 33.2 ps at the sweep's worst
fraction (build/signoff-loop/tt2, stand-ins and transistor detector), while the whole transistor
run at its own fraction read 38.8 ps over its 1.5 us window (build/loop-corners/tt-n12). Windows of
0.8 us taken from that whole run read 31.4, 38.5 and 38.8 ps (2.0 to 2.8, 2.35 to 3.15 and 2.7 to
3.5 us).

Cause: the code limit cycle wanders from one period to the next, so its peak-to-peak time-interval
error grows with the window, and 0.8 us can miss the widest excursion.

Fix: the settling window is 1.5 us, as long as the whole run's, and the run lasts 1.9 us. At about
210 s of CPU a microsecond at tt this adds about 150 s, and the bench stays near 1200 s of CPU.
