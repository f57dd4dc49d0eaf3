# Zebrel node design

This guide describes how the node works and how its parts fit together. Measured figures are in
the README's table of results and in the datasheet, each with the run that made it.

## Loop

The node is a type II all-digital PLL sampled at the reference rate. A detector channel compares
the rising edges of the node's own divided clock (clk_fb, input a) and of the reference or a
neighbour's clk_fb (input b). An arbiter gives the sign and a TDC of eight buffer taps gives the
magnitude, so the logic sees an error e = s (2 min(m, 7) + 1) with no dead zone. The logic captures
the detector on the falling edge of clk_fb and updates the codes on the next rising edge, 1.5
cycles after the comparison.

The error combiner weighs the four channels by 0, 1, 2 or 4, with the weights summing to 4. The PI
filter adds Kp e to an integrator that accumulates Ki e, with Kp = 2^-2 and Ki = 2^-7 by default.
Its output x covers the fine range 0 to 63 with 12 fractional bits. A first-order sigma-delta
modulator dithers the fraction of x into the fine code on both edges of clk_fb, so the loop
corrects by fractions of a fine step and its limit cycle stays small.

The DCO is a five-stage ring tuned by width modulation. Each stage has an always-on main inverter
and its share of 63 coarse and 63 fine tristate units (unit k sits in stage k mod 5). The logic
drives both enable polarities, so the ring holds no enable inverters. An output buffer drives the
200 fF local tree, and the divider takes its input from the far end of the tree, so the tree delay
lies inside the loop and cancels between nodes.

## Clock domains

| Domain | Clock | Contents |
|---|---|---|
| reference | ref_clk | register block, coarse register and decoder |
| feedback | clk_fb | capture, decode, combiner, PI filter, sigma-delta, fine decoder |

Configuration crosses from the reference domain to the feedback domain without synchronisers and
must be changed only while the loop is held. The restart request crosses through a toggle
synchroniser.

## Warm start

After reset the coarse code and the integrator take the preset codes of CAL_COARSE and CAL_FINE,
so the DCO starts on its band at once. The loop bench fits these presets at its corner from short
DCO runs, builds the logic with them, and starts the reference 300 ps ahead of clk_fb.

## Parts not built yet

The band search, the sequencer, lock and loss-of-lock detection, zebrel_node with channels W, S
and E, the drawn arbiter and the loop model come later. They must follow the rules below, which
come from the design reviews (see the design review table).

- Each channel's input a is fed through a copy of the link's driver and wire that carries the
  neighbour's clk_fb to input b, so the link delay cancels. The model and the skew budget carry
  the link delay and its mismatch.
- After the band search, the tracking coarse code and its decoder are held in the clk_fb domain,
  and a band change moves the coarse and the fine code on the same edge.
- lol clears locked. When mesh_locked falls, every node reloads its unidirectional weights and
  gains, and keeps them until mesh_locked has been high again for 256 cycles.
- Each channel has a toggle that changes with every completed comparison. A channel whose toggle
  has stopped counts as saturated for locked and lol, feeds zero to the filter and blocks band
  tracking.
- The model agreement figure is the RMS difference of the model's and the transistors' error over
  the settling window (about 40 cycles after the step), divided by the RMS of the transistors'
  error over the same cycles.
- FINE_PER_COARSE is measured before the PI filter starts, by counting clk_half at two adjacent
  coarse codes and at fine codes 0 and 63. Band tracking stays off until it is known.
- locked and lol are judged on every channel with a non-zero weight, never on the combined error.
