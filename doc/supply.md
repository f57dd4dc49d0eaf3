# Supply pins

The node has two supply pins, and every block shares vss. vdd_dco feeds the ring oscillator
(zebrel_dco) and its output buffer (zebrel_outbuf). vdd feeds everything else: the logic, the
divider and retime, the detector channels with their muxes, and the reference receiver. Both pins
run at the same supply (1.8 V, 1.71 to 1.89 V), and each has its own decap inside zebrel_core.

| Pin | Feeds | Decap | Package resonance with 1 ohm and 1 nH |
|---|---|---|---|
| vdd_dco | zebrel_dco, zebrel_outbuf | zebrel_decap_dco, 100 pF behind 3 ohm of poly | damped to a Q of 0.78 |
| vdd | logic, divider, retime, detectors, muxes, receiver | zebrel_decap, 300 pF | 290 MHz, below the 450 to 750 MHz band |

The oscillator's frequency moves with vdd_dco by about 0.6 GHz/V, so vdd_dco must be a quiet supply.
The logic's clock current flows through vdd, and its own pin keeps that current out of the ring.

## Decoupling

Each pin is designed for a package of 1 ohm and 1 nH. The ring draws a steady current at its own
rate, so its decap can carry a series resistance that damps the package resonance. The logic draws
its clock charge in a few hundred ps at every clk_fb and ref_clk edge, about 32 pC where both rise
together in a run of the loop bench's logic loads alone at tt (schematic, build/supply/explore/loads).
The core's decap is therefore large and undamped, because a series resistance would add its own
drop at every edge.

`make supply-impedance` runs bench/dco/supply, an AC run of each pin with its package and decap.
The table gives its figures at tt on the schematic (run build/supply/impedance-tt).

| Figure | vdd | vdd_dco |
|---|---|---|
| decap at 10 MHz | 301.5 pF | 100.5 pF |
| decap series resistance at the resonance | 0.002 ohm | 3.04 ohm |
| resonance of 1 nH with the decap | 289.9 MHz | 502.1 MHz |
| Q of the series loop, sqrt(L/C) / (1 ohm + resistance) | 1.82 | 0.78 |
| largest impedance at the pin | 3.78 ohm at 285 MHz | 3.75 ohm at 646 MHz |

## Supply sensitivity

The DCO bench (bench/dco/range) prints how the oscillator's frequency moves with each supply, at
fine code 32 of the band nearest 600 MHz, from runs 20 mV either side of the corner's supply. The
figures below come from the schematic at tt (`signoff sim signoff/zebrel.toml dco --corner tt`,
build/signoff/zebrel.sim.dco).

| Figure | tt | Meaning |
|---|---|---|
| pushing_mhz_per_v | 589.7 | vdd_dco, with the enables held |
| enable_pushing_mhz_per_v | 18.1 | the logic's high level at en and the enables, with vdd_dco held |
| supply_per_fine_step_mv | 0.72 | change of vdd_dco that moves the frequency by one fine step |

A tone of amplitude V at 50 MHz on vdd_dco moves the frequency by K V, where K is the pushing,
and gives a reference spur of 20 log10(K V / 100 MHz). At 590 MHz/V the specification's -33 dBc
is reached at about 3.8 mV, so a 50 MHz ripple on vdd_dco must stay well below that.

The divider and the receiver sit on vdd. In the fit's clocks run at tt on the schematic, with vdd
moved 20 mV either way and vdd_dco held (outside the benches, build/supply/delays), the divider's delay from tree_fb
to clk_fb changed by -0.23 ps/mV and the receiver's delay by +0.40 ps/mV. Both repeat in every
reference cycle, so in lock they move the detector's operating point and not the oscillator.

## Level crossings

No level shifter sits between the pins, because both run at the same supply and differ only by
their ripple.

- The enables and dco_en come from the logic on vdd. An enable held high drives the gate of an
  enabled unit's footer, and dco_en the shared footer of stage 0, so the logic's high level tunes
  the ring slightly (enable_pushing_mhz_per_v, about 3% of the pushing). A disabled unit's header
  sees at most the difference between the pins at its gate, tens of mV, far below its threshold.
- clk_out leaves the buffer on vdd_dco and reaches the divider and retime on vdd, which switch near
  half of vdd. A difference of 20 mV between the pins moves that crossing by under a ps on the
  tree's 130 ps edges, and the shift repeats every cycle inside the loop.

## Logic current in the loop bench

The loop bench feeds each pin from its own source through its own 1 ohm and 1 nH. It draws the
logic's clock charge from vdd through kit flip-flops behind each clock tree root, as many as the
synthesised logic holds on each clock and edge (`make logic-flops`):

| Clock | Rising edge | Falling edge |
|---|---|---|
| clk_fb | 1184 | 299 |
| ref_clk | 678 | 0 |
| clk_half | 33 | 0 |

Each tree ends in one clkbuf_4 for every 16 flops with 2 fF of wire a flop, and half of the flops on
each edge toggle their data. The 33 clk_half flops keep the single buffer of the bench's loads.

The loop bench prints a `supply:` line with the flop counts, and the peak-to-peak ripple of each
pin over the last 0.4 us of each run. The table gives the figures of the loop bench at tt and ff on
the schematic (`signoff sim signoff/zebrel.toml loop --corner tt` and `--corner ff`, the
specification's two-run method).

| Figure | tt | ff | Run |
|---|---|---|---|
| vdd ripple, step_vdd_pp_mv | 127.1 mV | 138.1 mV | step, every block on transistors |
| vdd_dco ripple, step_vdd_dco_pp_mv | 13.3 mV | 12.2 mV | step |
| vdd ripple, settle_vdd_pp_mv | 127.5 mV | 139.5 mV | settling, oscillator and divider as stand-ins |
| locked | 1 | 1 | both |
| static_phase_error_ps | -0.24 | -1.12 | settling |
| limit_cycle_pp_ps | 27.17 | 27.12 | settling |
| ref_spur_dbc | -51.33 | -58.69 | the worse of both, here the step run's last 0.4 us |
| model_error_pct | 13.16 | 26.71 | step against the model |

The ripple of vdd_dco is the ring's own current at its own rate. In an earlier tt step run of the
same design, whose toggling flops were split into two groups of opposite phase, the 50 MHz part of
the ripple was about 1 uV on vdd_dco against 1.5 mV on vdd (build/supply/attrib/step_full, read
outside the bench). The detector shares vdd with the logic, so the logic's clock charge moves the
TDC's first threshold by a few ps, which the model's detector table does not see (failure note
"Logic clock charge moves the detector's first threshold").

## Not modelled

vss is ideal in every bench. A shared ground pin with its own inductance would carry the logic's
clock current past the ring, which the separate vdd_dco does not prevent. The logic's own decoupling
(the capacitance of its idle cells and any decap cells in its rows) is left out, so the droop of vdd
in the loop bench is an upper bound. The enables in the loop bench come from ideal logic levels, so
the enable pushing is absent from the loop figures. The supply impedance and the pushing were run at
tt only.
