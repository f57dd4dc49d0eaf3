# Zebrel node design

The node is a type II all-digital PLL sampled at the reference rate. Its detector compares the
node's divided clock with the reference or with a neighbour's divided clock, the logic filters the
error on the divided clock, and the result tunes a ring DCO through thermometer-coded coarse and
fine arrays. This guide describes how the loop, the start-up and the logic work as they are built
now. The registers are described in the guide "Logic registers and start-up", and measured figures
are in the README's table of results and in the datasheet, each with the run that made it.

## Loop

### Detector

A detector channel compares the rising edges of two inputs. Input a is the node's own clk_fb and
input b is the reference (channel N of a reference node) or a neighbour's clk_fb. Both inputs pass
a zebrel_mux. The mux on a takes clk_fb on both of its inputs and shares the select (ref_node) with
the mux on b, so a and b pass the same leg in either mode and see the same delay. An arbiter gives
the sign bb, which is 1 when b leads, and a TDC of eight buffer taps gives the magnitude as a
thermometer count. The logic forms the error of each channel as

e = s (2 min(m, 7) + 1), with m the ones in tdc[7:0] and s = +1 when bb = 1, else -1.

The error is odd, so the loop has no dead zone, and it lies between -15 and +15. The eighth tap
counts only while one of the other seven is clear, so the count saturates at 7 without a clamp.
Each channel also has a toggle, a flop that flips at every rising edge of its b input. A b input
held low or held high therefore stops the toggle, which is how the logic sees a stopped clock
(see Lock and loss of lock).

### Combiner

The four channels (N = 0, W = 1, S = 2, E = 3) are weighed by a 2-bit code each and summed. The
weights must sum to 4, so the combined error is the weighted mean of the channel errors.

| Weight code | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| Weight | 0 | 1 | 2 | 4 |

A stopped channel is weighed by 0, whatever its code. ERROR (register 14) reads the sum of weight
times error with two fractional bits, that is the weighted mean in units of e.

### PI filter

The filter keeps an integrator I with 6 integer and 21 fractional bits and an output x with 6
integer and 12 fractional bits, both in fine codes. With E the combined error of the comparison
(the weighted mean), each clk_fb cycle does

x(k) = I(k) + Kp E(k), rounded half up at 2^-12,
I(k+1) = I(k) + Ki E(k-1), exact at 2^-21,

and clamps both to 0 and 63.0. The integral path therefore lags the proportional one by two
cycles (Kp + Ki z^-1/(z - 1)), because the integrator's digit rows are reduced to two words and
registered before it adds them. The integral path carries a few percent of the gain at the
crossover, so the lag moves the phase margin by a fraction of a degree, and the margins scenario
of the model carries it. The integer part of x is the fine code. Kp and Ki are each a 4-bit
mantissa, a 4-bit shift and the gain scale g from register 11:

K = mantissa x g x 2^-shift fine codes per unit of e.

The defaults are Kp = 2^-2 and Ki = 2^-7 for the reference and unidirectional sets, and
Kp = 3 x 2^-4 and Ki = 2^-11 for the bidirectional set. There is no multiplier. The capture
splits each channel's odd error into two radix-8 digits and selects, for each digit, which
multiple of the gain it takes (1, 2 or 4 times, or 3, 6 or 12 times, the gain for the low digit,
and 8 to 64 times for the high digit, with the channel's weight folded in) and its sign. x and the
integrator then each add the eight digit rows, the constant that completes the negations, the
integrator and the band step in a carry-save tree with one carry-propagate adder. The gains are
aligned to 2^-21 of a code per quarter of error, which is exact for every shift the register can
hold.

The gain scale g is held in register 11 bits 15:8 with one integer and seven fractional bits (128
is 1.0, reset 0x80), which moves the loop gain in steps of 0.8%. It normalises Kp and Ki by the
fine step that the node measures at cold start. It is
the nominal relative fine span (63 x 0.426 MHz / 600 MHz = 0.0447) divided by the measured one,
so a node with a small fine step gets a proportionally larger gain, and every node has the
nominal loop gain in relative frequency per unit of e. The TDC step is not normalised.

### Sigma-delta modulator

The fraction of x is dithered into the fine code on both edges of clk_fb. The code set at a
falling edge holds for the low phase of clk_fb, and the code set at a rising edge for the high
phase. The two phases are unequal at most N, so each edge's carry is weighted by the number of
DCO cycles in the phase that it starts. Every cycle the modulator adds (H + L) times the fraction
to its residue, and a carry at the falling edge takes away L and one at the rising edge takes
away H. The time-weighted mean code then equals x exactly, and it is monotonic in x at every N.
H and L come from a table on N:

| N | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|
| High phase H, DCO cycles | 4 | 5 | 6 | 6 | 7 | 8 | 9 |
| Low phase L, DCO cycles | 5 | 5 | 5 | 6 | 6 | 6 | 6 |

The divider bench checks this table against the transistors (row clk_fb_phase_table). The
falling-edge decision is precomputed as a registered threshold on the fraction's top six bits, so
the path into the falling-edge flops holds no carry chain. When N changes at a restart, the
residue starts again from zero. The fine decoder builds each polarity of the enables from its own
matched flops and XOR gates, so fine_en and fine_enb switch together, and the late falling-edge
carry flips a single unit.

### DCO

The DCO is a five-stage ring tuned by width modulation. Each stage has an always-on main inverter
and its share of 63 coarse and 63 fine tristate units (unit k sits in stage k mod 5). The logic
drives both enable polarities, so the ring holds no enable inverters. An output buffer drives the
200 fF local tree, and the divider takes its input from the far end of the tree, so the tree
delay lies inside the loop and cancels between nodes. The retime flop samples the divider on the
falling edge of tree_fb, which keeps a whole DCO cycle of setup for N = 10 to 15.

### Latency

The clk_fb pipeline gives every long path a whole cycle. Times are in clk_fb cycles after the
rising edge of clk_fb that starts comparison k.

| Time | Edge | Step |
|---|---|---|
| 0 | rising | clk_fb reaches input a, the detector compares |
| 0.5 | falling | bb, the taps and the toggle are captured |
| 1 | rising | tap count, digit selections, weighted errors and stopped flags registered |
| 2 | rising | x and the integrator registered |
| 2.5 | falling | first fine code that carries comparison k's error, with the falling-edge carry |
| 3 | rising | same x with the rising-edge carry |

The first code that carries comparison k's error therefore appears 2.5 clk_fb cycles after it.
The model probes this latency in the Verilated logic at each N, from a comparison to the DCO's
first new frequency, and reads 2.46 to 2.61 cycles (the fine unit's switching and the
sigma-delta's dither move it by a few tens of ps). Its margin calculation takes the probed figure
at each N.

## Clock domains

| Domain | Clock | Contents |
|---|---|---|
| reference | ref_clk, 50 MHz from the receiver | registers, sequencer, band search and measurement arithmetic, source side of the apply handshake, status snapshot, mesh_locked synchroniser |
| band counter | clk_half, the divider output halved (25 MHz in lock) | free-running binary counter and its Gray copy |
| feedback | clk_fb, the retimed divided clock | capture, decode, combiner, PI filter, sigma-delta, fine decoder, coarse register and decoder, lock detector, closed-loop coarse step, band tracking (module zebrel_fb) |

rst_n is asserted asynchronously and released in each domain after two rising edges of that
domain's clock.

### Crossings

Every configuration that the loop uses (weights, gains with their gain scale, lock threshold and
window, FINE_PER_COARSE of register 11, filter on, warm start) and every code load reaches clk_fb
only as shadow copies, loaded by one apply pulse. When the configuration that the registers and the
sequencer want differs from the one last sent, or a code load or clear waits, and no apply is in
flight, the reference side stages the values and flips a request toggle. Two clk_fb flops
synchronise the toggle, and in the one cycle in which they differ from the acknowledgement toggle,
zebrel_fb copies the staged values. The acknowledgement flips on that edge and returns through two
ref_clk flops. The staged values hold still from request to acknowledgement, so the shadows never
take a half-changed word. A change made during an apply leaves with the next one. If no
acknowledgement returns within 64 reference cycles (clk_fb stopped), cal_fail rises and the filter
stays off until the next start.

The coarse register and its decoder sit in the clk_fb domain from reset. The band search and the
measurement load the coarse code through the apply handshake, and after the search only band
tracking moves it, on a clk_fb edge.

The band counter counts clk_half in binary and keeps a Gray-coded copy, which two ref_clk flops
sample and a decoder turns back into binary. A sample can differ from the true count only by the
edge in flight, provided the bus skew stays below one clk_half period. Windows are counted as
differences, so the counter runs freely and wraps at 2^16.

STATUS bits 0, 1 and 12:9, CODES and ERROR return to ref_clk through a request and acknowledge
snapshot. mesh_locked passes two ref_clk flops. N in use (DIV bits 11:8) changes only at a
restart and reaches the phase table without a synchroniser, so that path is not timed, and the
sigma-delta restarts its residue when the table changes.

## Cold start

A start runs whenever the node is enabled: at reset release with ENABLE = 1, after a restart
(CTRL bit 5) with enable set, and when you set enable. A cold start (warm start clear) runs these
steps, each code through one apply:

1. dco_en is high with enable. The first apply loads coarse 32 and fine 32.0 with the clear that
   resets locked, lol and the lock and tracking counters.
2. Binary search over the coarse code at fine 32. Each of six steps waits for its load to be
   acknowledged, waits 8 more reference cycles, and counts clk_half over 256 reference cycles. A
   node on target counts 128. A trial bit is kept while the count is at most 128.
3. The last kept code is the final band c and the last dropped one is c + 1, so both counts are
   known, and the sequencer keeps whichever of the two counted nearer to 128. Code 0 is counted
   only when every trial was too fast. cal_fail rises, and the filter stays off, only when the
   search ends at code 0 with the count above 128 or at code 63 with the count below 128.
4. Measurement, with windows of 2^W reference cycles (W from CAL, 10 by default): band c at fine 0,
   band c at fine 63 and band c + 1 at fine 0 (band 62 for c = 63). The counts give
   FINE_PER_COARSE, the gain scale and the fine start code that the counts interpolate for the
   target. The first two are written into register 11.
5. One apply loads band c with the fine start code into x and the integrator and switches the
   filter and lock detection on. Band tracking stays off, because the apply carries track low.
6. The clk_fb domain measures the coarse step in closed loop (below), and locked rises only after
   that.

The gain scale is therefore known before the filter runs. The formulas, formats and clamps of the
counted results are in the register guide, section Cold start.

### Closed-loop coarse step

The counted FINE_PER_COARSE rests on two clk_half counts, and one count moves it by about four
codes. A band change with that error leaves a step on x that only the integrator removes while the
phase error stays inside the first TDC threshold (failure note "Band change with a counted
FINE_PER_COARSE"). zebrel_track therefore measures the step in closed loop before it tracks:

1. The first lock after the start load marks the loop as settled. locked is held low at the port.
2. x is averaged over 256 cycles, and the coarse code steps once, with the counted
   FINE_PER_COARSE moving x the other way. It steps up when x is in the upper half of the fine
   range and down when it is in the lower half, so the loop can settle on the same band.
3. After 1024 cycles of settling, x is averaged over 256 cycles again. The difference of the two
   averages, rounded to a quarter code, becomes the step of that band pair.
4. The coarse code steps back with the new value. If the locked x leaves room, with two codes to
   spare, for a step the other way, the same measurement is made on the pair on the other side.
5. The lock detector starts a fresh window, and band tracking is on from then.

Tracking keeps one step for the pair above and one for the pair below. A pair that could not be
probed takes the other pair's measured step. After a band change, the step of the pair just
crossed becomes the step for the way back.

The lock detector is held clear from the first average to the step back, so the measurement can
raise neither locked nor lol. The counted value is kept when a channel with a non-zero weight
stops, when x reaches 0 or 63.0 in the second average, or when the result lies outside 4.00 to
63.75 codes. The value in use stays until the next start. Register 11 still reads the counted
value, not the one in use, because the clk_fb domain has no path back to the register block.

The measurement adds about 1600 clk_fb cycles to a cold start after its first lock, and the
second probe about 1500 more where it runs. Neighbouring band pairs differ by a few per cent (at
ss, 31.15 codes for the pair 36/37 and 29.73 for 35/36 in the committed tables), and a coarse step
of about 30 codes is nearly half the fine range, so a node locked above fine 33 or below fine 30
can probe only one pair. The other direction then carries an error of one to two codes into its
first band change (failure note "Band change excursion in either direction").

### Start time

A cold start takes about 4900 reference cycles (about 98 us) to the run state at the default
window of 2^10, 1631 for the search and 3277 for the measurement in tb_sequencer (`make rtl-test`,
with a modelled 6-cycle handshake). In the model's cold scenario (`zebrel-model cold` with
tests/cases/model/tables_tt.txt, tables_ss.txt and tables_ff.txt, model), 24 starts at each corner
at N = 9, 12 and 15 with the target slid over one coarse step, locked rose at worst 137.7 us after
the restart at tt, 141.3 us at ss and 166.5 us at ff, where the second probe runs. Before the
closed-loop coarse step the worst was about 104 us.

### Band tracking

While the filter runs, after the closed-loop coarse step of a cold start or at once after a warm
start, the node follows a slow drift across band edges. When the fine code has been at 4 or below,
or at 59 or above, for 16 consecutive cycles at the same end, tracking moves the coarse code by one
towards that end and moves x and the integrator by FINE_PER_COARSE the other way, on the same rising
edge of clk_fb. The coarse enables and the first fine code that carries the correction both change
at the following falling edge. FINE_PER_COARSE is the value measured in closed loop after a cold
start, or the counted one when that measurement was spoiled, and the value of register 11 after a
warm start. Tracking does not step past code 0 or 63, and it is blocked while any channel with a
non-zero weight is stopped.

For 64 cycles after each tracked band change the filter runs with Kp doubled and Ki quadrupled,
from registered copies of the gains, so that a step error is pulled in before the phase error
passes the first TDC threshold. Larger factors (Kp times four, Ki times sixteen) lost lock at ff
in the model.

## Warm start

A warm start (warm start set) skips the search and the measurement. The first apply loads the preset
coarse code from CAL and the preset fine code from CAL_FINE into the coarse register, x and the
integrator, with the clear, and switches the filter and band tracking on. FINE_PER_COARSE and the
gain scale are taken from register 11 as they stand, and no closed-loop step is measured, so a value
that you have stored is used as it is. If you strap a warm start, you must also give them. Note that
after a cold start register 11 holds the counted value, not the one measured in closed loop. The
sequencer tells the two starts apart by its track output, which is high only in a warm start (track
= run and warm). The clk_fb domain resets to PRESET_COARSE and PRESET_FINE, so the DCO runs on the
preset codes from reset. The d_cosim loop bench uses this start with presets fitted at its corner.

## Lock and loss of lock

Lock is judged on every channel with a non-zero weight, each on its own error, never on the
combined error. Two channels saturated in opposite directions therefore never read as locked.

| Flag | Rises when | Falls when |
|---|---|---|
| locked | every weighted channel has \|e\| at or below the LOCK threshold, and is not stopped, for 2^window consecutive clk_fb cycles, and after a cold start the closed-loop coarse step is done | lol rises, or the next start clears it |
| lol | after locked has risen once, any weighted channel is saturated (\|e\| = 15) or stopped for 8 consecutive cycles | the next start clears it |

lol clears locked. locked may rise again while lol stays set. While the filter is off the counters
rest and both flags hold.

A channel is stopped when its toggle reads the same at two consecutive captures. A stopped
channel counts as saturated for locked and lol, feeds zero to the filter and the combiner, and
blocks band tracking. Because the toggle flips only at rising edges of b, a neighbour clock held
high is caught as well as one held low, although a b held high still lets the arbiter strobe a
saturated comparison at every rising edge of a. STATUS bits 12:9 show the stopped channels.

locked and lol leave the logic on ref_clk. Two flops bring zebrel_fb's flags into ref_clk, and
there the band counter's progress qualifies them, so a node whose clk_fb stops drops locked and
raises lol within 8 reference cycles (the register guide, section Lock flags and links).

### Links

A node holds its output link_en low from its reset, from a restart and while it is disabled, and
raises it at its loop's first lock in the start, before the closed-loop coarse step, so followers
pull in while the node measures its step. A loss of lock leaves link_en high, so one lol does not
travel down a chain. A follower whose input stops reads the channel as stopped, feeds zero from
it and holds its integrator and band tracking, so it keeps its frequency and pulls in only phase
when the link returns. A stopped channel is never counted as a slip, and no frequency-aided return
is built, because the model's 2x2 starts meet their row without one.

A restart of a node that another node follows still raises lol on that node, because its channel
reads stopped for more than 8 cycles. This stays a listed miss of the model (failure note "A
restarted node raises lol on its downstream neighbour").

## Modes

| Mode | Weights | Gains |
|---|---|---|
| 0, reference | channel N at weight 4 | KP, KI |
| 1, unidirectional | WEIGHT_UNI | KP, KI |
| 2, bidirectional | WEIGHT_UNI, then WEIGHT_BI | KP, KI, then KP_BI, KI_BI |

A reference node also sets ref_node, which routes the reference to input b of channel N. In
bidirectional mode the node starts on the unidirectional set. Once mesh_locked (the AND of every
node's locked, formed outside the node) has been high for 256 consecutive reference cycles, the
node loads WEIGHT_BI, KP_BI and KI_BI through one apply, and STATUS shows state 6 and bit 8. When
mesh_locked falls, the node reloads the unidirectional set at once, and the 256-cycle count starts
again from the next rise. A mesh therefore powers up unidirectional and enables its reverse links
only when every node is locked.

## Register bus

The register block sits on ref_clk with a 4-bit address, 16-bit write and read data and a write
enable. Every reset value is a parameter of zebrel_logic. A write that breaks a rule of its
register (mode 3, N below 9, weights that do not sum to 4, a zero gain mantissa, a lock threshold
or window out of range, a preset coarse code above 63 or a CAL window out of range, FINE_PER_COARSE
below 4.0 or a zero gain scale, any write to registers 12 to 15) is refused. The register keeps
its old value, and bad_write rises on its port and in STATUS until the next restart. The map,
every field and every refusal are in the guide "Logic registers and start-up".

## Loop model

The loop model (model/, tool zebrel-model) runs the Verilated zebrel_logic inside an event-driven
simulation of the analog blocks. It acts only at edges: both edges of ref_clk and clk_fb, every
input edge of a detector channel and every new code at the DCO. clk_half toggles at each rising
edge of clk_fb. The DCO, divider, receiver, mux and detector come from a table of one corner,
which bench/model/fit fits from block runs of the schematics at that corner. The model runs one
node, a 2x2 and a 4x4 mesh. It gives the cold start, the mesh starts, the relock, the neighbour
error, the loop margins, the limit cycle over the integrator fraction, the band change under drift
and the stopped neighbour (model bench, `make model-bench`), and its step response is compared
with the transistor loop's. The logic bench (`make logic-bench`) closes its self-checking cases
around the same engine, with a calibration that cannot succeed among them. The model's own guide
lists its blocks, tables and scenarios.

## Verification of the loop

The specification asks for the closed loop of one node on transistors at every corner until the
start error has settled. Where that takes over 30 minutes a corner, as it does here, it allows two
runs in its place: a settling run with a behavioural oscillator and dividers fitted at the corner,
and ten reference cycles on transistors that show the right count and a correction of the right
sign. The loop bench (bench/loop/run, command bench `loop` of the sign-off configuration) runs
this method, at N = 12 unless told otherwise, after fitting the model tables at its corner around
its own target.

| Run | Blocks | Start | Length | Checks |
|---|---|---|---|---|
| step | every block on transistors (schematic), the DCO's units that hold one level merged, the logic through d_cosim | fitted codes and the register 11 of the node's own cold start, first counted comparison 300 ps late | 40 counted comparisons | lock entry, the TDC count of the first 10 comparisons, the sign of the first correction, agreement with the model from the first pair that a correction reaches, the spur over the last 0.4 us of clk_out |
| settle | oscillator, output buffer, divider and retime behavioural, fitted at the corner; receiver, both muxes, detector and decap on transistors, with the logic's loads on bb, t0 to t7, toggle, clk_fb and ref_clk; the logic through d_cosim | the loop's own lock point: the fitted codes with the worst integrator fraction of the model's sweep at N = 12, held there by offsetting the reference by a few tens of kHz | 1.9 us, the last 1.5 us measured | lock judgement with the settling test, the count and bb of every comparison of the window against the fitted thresholds and arbiter, static phase error, reference spur, limit cycle |

The reference of each run is placed by stopping the run, altering the source and resuming, so
neither run needs a start run. The spur row takes the worse of the two runs' readings. The whole
3.5 us run with every block on transistors, which the two runs stand in for, is kept outside the
sign-off run (`make loop-corners`, doc/loop_whole_runs.md).

## Timing of the logic

`make flow-place` (bench/flow/place) takes zebrel_logic through the stock OpenROAD flow for
sky130hd as far as placement, mapped for ss_100C_1v60, and reports the worst setup and hold slack
of each clock at ss_100C_1v60 and ff_n40C_1v95 with parasitics estimated from placement. The
constraints time clk_fb at 16 ns with 6.4 ns for its shorter phase, 40% of the period, from the
measured shortest clk_fb phase (divider bench). A second, exclusive definition of clk_fb gives the
paths from the falling-edge flops to the next rising edge the same 6.4 ns. ref_clk is timed at
20 ns and clk_half at 10 ns, the three clocks are asynchronous, the detector inputs arrive 3 ns
after the comparing edge of clk_fb, and every path is derated by 5%. The kit's full-adder cells
are kept out of synthesis because their ripple chains missed the half-cycle paths (failure note
"Full-adder cells in the stock flow's synthesis").

| Check | Corner | Worst slack | Endpoint |
|---|---|---|---|
| setup, clk_fb | ss_100C_1v60 | +0.133 ns | falling-edge register of the fine decoder |
| setup, clk_fb from the falling-edge flops | ss_100C_1v60 | +0.426 ns | sigma-delta threshold register |
| hold, clk_fb | ff_n40C_1v95 | +0.197 ns | status crossing synchroniser |
| hold, ref_clk | ff_n40C_1v95 | +0.197 ns | band counter synchroniser |
| hold, clk_half | ff_n40C_1v95 | +0.198 ns | reset synchroniser of clk_half |
| setup, ref_clk | ss_100C_1v60 | +3.713 ns | staged configuration |
| setup, clk_half | ss_100C_1v60 | +4.186 ns | band counter |

These figures come from an earlier placement of the logic (`make flow-place`, run
build/flow-final3, 15911 cells after synthesis). The placement of the current logic (run
build/runs/flow-band, logic of revision 2d20795, 18629 cells after synthesis), with a copy of x's
fraction for each group of eight fine units, the integral path registered and a coarse step kept
for each tracking direction, reads +0.893 ns of worst clk_fb setup slack at ss_100C_1v60
(clk_fb_low, to a digit select of the integral rows), +1.017 ns for clk_fb, and +0.197 ns of hold
slack at ff_n40C_1v95 (failure note "clk_fb setup slack below zero after placement at ss"). The filter's carry prefix is written bit by bit,
because the same prefix written as whole-vector levels was mapped into a slower filter path that
missed setup at ss_100C_1v60 by 0.475 to 1.031 ns once placed (failure note "Integrator setup
miss after the carry rewrite"). Earlier placements read -2.565, +0.154, -0.443, -1.174,
+0.041 and +0.325 ns of worst setup slack as the filter was rebuilt, and the failure note "Filter
cycle longer than 16 ns at ss" gives the causes. Routing, and with it the route and antenna rows,
is not built yet. The flow stops after placement, and no bench of the sign-off configuration runs
it.

## Parts not built yet

- zebrel_node, with channels W, S and E. Each channel's input a must take clk_fb through a copy of
  the link driver and wire that carries it to the neighbour's input b, so the link delay cancels.
  Until then the model carries an estimated link delay and mismatch.
- The separate vdd_dco pin for the ring and its output buffer, with its own decap.
- The drawn and extracted arbiter, and its offset bench.
- The power bench.
