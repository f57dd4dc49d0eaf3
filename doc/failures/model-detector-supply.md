# Model fit's detector ran without the logic's clock charge

## Seen
After the loop bench began to draw the logic's clock charge from vdd, its model agreement at tt
went from 7.3% to 13.2%. In the loop the TDC's first count with b early switched between -66 and
-68 ps, against -61 to -63 ps without the flops, while the fit's detector runs put it at 63.6 ps
(build/fitload/detector-before, tt, schematic with the drawn arbiter extracted).

## Cause
The fit's detector deck had the supply's 1 ohm and 1 nH but nothing else on vdd, and lighter loads
on the detector's outputs than the loop. The clocks run loaded clk_fb and ref_clk with one small
inverter each. The logic's clock trees, which draw about 32 pC where clk_fb and ref_clk rise
together, were missing from both.

## Trial
In revision 86ad867 (not adopted, see Decision), the detector and clocks runs included the loop bench's logic loads and flop counts as they are, with
the kit cells that they name. The trees hung on the fit's own clk_fb and ref_clk. The charge rings
vdd with a time constant near 2 ns, so each detector comparison waited until vdd is back within
5 mV of its level, about 6 ns after the later fall at tt against 2 ns before.

| Figure at tt | Before | After |
|---|---|---|
| tdc_plus_k1_ps (b late) | 64.37 | 65.76 |
| tdc_minus_k1_ps (b early) | 63.63 | 50.24 |
| tdc_plus_k2_ps, tdc_minus_k2_ps | 122.37, 125.63 | 127.76, 104.24 |
| arbiter_switch_ps | -0.13 | 1.26 |
| mux_delay_mismatch_ps | -0.28 | -1.35 |
| divider_delay_ps | 265.90 | 271.42 |
| receiver_delay_ps | 546.09 | 544.51 |
| detector runs, CPU (s) | 130.1 | 328.2 |
| clocks run, CPU (s) | 35.8 | 88.5 |

The figures come from the fit's runs alone (build/fitload/detector-before, detector-after,
clocks-before and clocks-after2), beside three whole loop runs of other work.

## Result
The loop bench at tt with the new fit (`signoff sim signoff/zebrel.toml loop --corner tt`, schematic,
with the drawn arbiter extracted, build/signoff/zebrel.sim.loop) read model_error_pct 5.53%, against 13.16% before. It stayed locked,
with static_phase_error_ps 0.97 (-0.24 before), limit_cycle_pp_ps 32.92 (27.17 before) and
ref_spur_dbc -51.57 (-51.33 before). The settling run's stand-ins and start come from the fit, so
its figures move with the tables. ff was not run again.

## Open
The first count with b late moved 1.4 ps up, but the one with b early moved 13.4 ps down, while
the loop's first count with b early moved about 5 ps up. The shift does not come from the clock
charge. vdd falls by only about 1 mV in the first 200 ps after the earlier edge, since the decap
carries the charge until the package's inductance takes over. A run of the same deck with two flops
on each clock in place of the logic's counts (build/fitload/detector-few-flops, outside the bench)
gave exactly the same thresholds, so the loads at the inputs and outputs (the clock tree roots on
clk_fb and ref_clk, and the capture loads) move them. The fit still drives clk_fb and ref_clk from
sources with 100 ps edges through the logic's drive resistance, while the loop drives them from the
retime and the receiver. Which of these makes the fit's b-early threshold differ from the loop's
was not tested.

## Decision
The trial is not in the fit. It cost 200 to 300 s more CPU a fit, and every CI run fits nine times
(the loop and model benches and the arbiter_swapped_grants fault at three corners), about 40 more
CPU-minutes against a budget that is already exceeded. It also moved the b-early threshold the
wrong way, so its better agreement at tt is not yet understood. The fit keeps the deck without the
logic's loads, and the loop's model agreement at tt stays within its 20% limit (13.16% in the
supply run). The open question above is the next step, with a cheaper deck (the clock tree roots
without the flops, which gave the same thresholds).
