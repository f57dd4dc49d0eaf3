# Separate run to place the reference

The step run must start 300 ps off lock at its first counted comparison. Until the filter acts,
clk_fb runs from the presets alone, so the loop bench ran a start run first, until the filter's
first correction (about 170 ns), found the first counted comparison and its error, and delayed the
reference of the step run to make that error 300 ps. The settling run had a start run of its own.

No prediction could replace the start run. The model's step scenario starts from a bus-written warm
restart, so its pairs lie on another time base, and the first clk_fb edge of the transistor loop
(17.38 ns, 17.58 ns and 17.20 ns at tt, ss and ff) is set by the start-up of the ring and the
power-up state of the divider. Even counted from that edge, five clk_fb periods at the tables'
preset frequency fell 53.6, 23.8 and 52.3 ps short of the start runs, because the first cycles
after power-up run slow.

The start run cost 64 to 83 s of CPU alone and 209 to 289 s in a CI run, for nothing but a delay.
With stand-ins for its detector, muxes and receiver it was cheaper, but det_a then came 2 to 15 ps
late at ff (build/loop-cpu/ff), because a stand-in mux sees the transistor clk_fb only at the
solver's next time point, and the start error moved by 8.5 ps:

| Corner | Start run | Run | CPU (s) | First counted comparison (ns) | Against transistors (ps) |
|---|---|---|---|---|---|
| tt | every block on transistors | build/loop-cpu/tt-transistor-start | 245.7 | 117.4319 | |
| tt | detector stand-in, merged DCO | build/loop-cpu/start-detector/tt | 71.7 | 117.4280 | -2.9 |
| tt | receiver, muxes and detector stand-ins, merged DCO | build/loop-cpu/tt | 63.3 | 117.4285 | -0.6 |
| ff | every block on transistors | build/loop-cpu/ff-transistor-start | 235.5 | 117.2184 | |
| ff | detector stand-in, merged DCO | build/loop-cpu/start-detector/ff | 83.8 | 117.2135 | -0.3 |
| ff | receiver, muxes and detector stand-ins, merged DCO | build/loop-cpu/ff | 82.2 | 117.2226 | 8.5 |

Fix: each run places its own reference. It stops half a nanosecond after the reference's fifth
fall (near 104 ns, before the first counted comparison near 117 ns), reads the last clk_fb period
over two cycles and the delay from the reference source to det_b, and moves the reference with
`alter` so that det_b comes the start error ahead of the next clk_fb edge, then resumes. The
reference is low at the stop and stays low until its new first edge, so one reference cycle is
longer. In the first settling run placed this way (tt, build/dev/tt14, stand-ins), the first
comparison after the placement read 20.15 ps against the 20 ps asked for.
