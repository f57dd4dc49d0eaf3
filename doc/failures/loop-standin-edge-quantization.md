# Stand-in edges late by up to their own ramp

The first settling run of the loop bench at tt (run build/loop-default/tt, stand-in oscillator,
output buffer, divider and retime, the rest schematic) read a limit cycle of 49.1 ps peak to peak
and a reference spur of -53.3 dBc. The transistor hold run at tt (build/loop-split/tt) had read
32.8 ps and -56.4 dBc. In the window of the settling run, the clk_out periods were 1665.1 ps in
quiet cycles, but around every clk_fb edge one edge came up to 20 ps early and the next one late
by as much, although the tuning word of the stand-in oscillator moved by only one fine step.

Cause: an XSPICE input bridge sees a crossing only at a time point of the analog solver. The
stand-in oscillator and buffer drove the ring node and the tree with 40 ps ramps, whose ends are
breakpoints, so in quiet cycles the next stand-in saw each edge at the end of its ramp. Around the
clk_fb edges the logic and the detector put more time points into the ramps, and the edge was then
seen at the first of them past the middle. The stand-in oscillator alone, with its fine enable
toggled and with a transistor inverter chain beside it, held its period within 0.1 ps.

Fix: the ring node and the tree of the stand-ins take their edge time from a parameter, which the
loop bench sets to 2 ps in the settling run, where only stand-ins read those nets. A 400 ns run of
the same deck then held every clk_out period within 1663.4 to 1667.7 ps, and the settling run at tt
(build/loop-default/tt-2) read 36.0 ps of limit cycle and -55.6 dBc. The retime's output
(clk_fb) keeps its 40 ps edge, because transistors read it. The stand-in figures of the swap series
(doc/loop_swaps.md) were made with the 40 ps edges.
