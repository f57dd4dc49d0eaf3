# Core decap too small for the logic's clock charge

## Seen
The loop bench now draws the logic's clock charge from vdd through kit flip-flops, as many as the
synthesised logic holds (1184 on rising and 299 on falling clk_fb, 678 on ref_clk). A short run of
those loads alone at tt (with the toggling flops then in two groups of opposite phase), with clk_fb
and ref_clk rising together and vdd through 1 ohm and 1 nH, drew 32 to 34 pC at the shared rising
edge and 20 pC at the falling clk_fb edge. With the old 52 pF decap vdd fell to 1.557 V and rang
up to 2.020 V, 463 mV peak to peak (build/supply/explore/loads, t_old.spice). The old decap's resonance with 1 nH lay at 0.7 GHz with a Q of 4.4, inside the
oscillator's band.

## Cause
52 pF was sized for the analog blocks alone. The logic's clock trees and flops take their charge
within a few hundred ps of each edge, so it comes from the decap before the package inductance can
follow.

## Fix
zebrel_decap grew to 300 pF. The same run then read a low of 1.707 V, a high of 1.839 V and 132 mV
peak to peak (t.spice), and the resonance moved to 290 MHz, below the band. With one toggling group
a clock edge, as the loop bench now has, it read 1.712 V, 1.837 V and 126 mV. A series resistance to
damp it would have added its drop at the edge to the droop, so the core's decap is left undamped.
