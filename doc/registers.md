# Logic registers and start-up

The node logic (zebrel_logic) has three clock domains. The register block, the start-up sequencer,
the band search and the staged configuration run on ref_clk. A free-running band counter runs on
clk_half. The loop itself (capture, combiner, PI filter, sigma-delta, decoders, coarse register,
lock detector and band tracking) runs on clk_fb, in zebrel_fb. The sequencer sets the loop up
through an apply handshake. The codes, the error and the stopped channels come back through a
snapshot handshake, and the lock flags through two flops each, to be qualified on ref_clk.

You write a register by presenting `addr` and `wdata` with `we` high for one rising edge of
ref_clk. You read one by presenting `addr` and taking `rdata`, which is combinational. Every reset
value is a parameter of zebrel_logic with the name given below, so an integrator can strap a warm
start or other settings without the bus.

## Register map

| Addr | Name | Bits | Field | Access | Reset (parameter) |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable, drives dco_en | rw | 1 (ENABLE) |
| | | 1 | ref_node | rw | 1 (REF_NODE) |
| | | 3:2 | mode: 0 reference, 1 unidirectional, 2 bidirectional | rw | 0 (MODE) |
| | | 4 | warm start | rw | 0 (WARM_START) |
| | | 5 | restart, write 1 | reads 0 | |
| 1 | DIV | 3:0 | n pending, 9 to 15, taken at restart | rw | 12 (DIVIDE) |
| | | 11:8 | n in use | ro | 12 |
| 2 | WEIGHT_UNI | 7:0 | weight code per channel, N in 1:0, W 3:2, S 5:4, E 7:6 | rw | 0x03 |
| 3 | WEIGHT_BI | 7:0 | same, bidirectional set | rw | 0x03 |
| 4 | KP | 3:0, 7:4 | mantissa, shift | rw | 0x21 (1 x 2^-2) |
| 5 | KI | 3:0, 7:4 | mantissa, shift | rw | 0x71 (1 x 2^-7) |
| 6 | KP_BI | 3:0, 7:4 | mantissa, shift | rw | 0x43 (3 x 2^-4) |
| 7 | KI_BI | 3:0, 7:4 | mantissa, shift | rw | 0xB1 (1 x 2^-11) |
| 8 | LOCK | 3:0 | threshold on \|e\| | rw | 3 |
| | | 7:4 | log2 of the lock window in clk_fb cycles | rw | 6 (LOCK = 0x63) |
| 9 | CAL | 7:0 | preset coarse code | rw | 32 (PRESET_COARSE) |
| | | 11:8 | log2 of a measurement window in reference cycles | rw | 10 (CAL_WINDOW) |
| 10 | CAL_FINE | 15:0 | preset fine code, 6 integer and 10 fractional bits | rw | 0x8000 (PRESET_FINE) |
| 11 | FINE_PER_COARSE | 7:0 | fine codes per coarse step, 6.2, as counted at cold start | rw | 120, 30.0 (FINE_PER_COARSE) |
| | | 15:8 | gain scale, 1.7 | rw | 128, 1.0 (GAIN_SCALE) |
| 12 | STATUS | 0 | locked | ro | |
| | | 1 | lol | ro | |
| | | 2 | cal_fail | ro | |
| | | 3 | bad_write | ro | |
| | | 7:4 | sequencer state (table below) | ro | |
| | | 8 | bidirectional set in use | ro | |
| | | 12:9 | stopped channels, N in bit 9 | ro | |
| | | 13 | links allowed, which link_en follows on clk_fb | ro | |
| 13 | CODES | 5:0 | fine code (integer part of x) | ro | |
| | | 13:8 | coarse code | ro | |
| 14 | ERROR | 15:0 | last combined error, signed, 2 fractional bits | ro | |
| 15 | COUNT | 15:0 | clk_half count of the last search or measurement window | ro | |

Reserved bits read as 0 and are ignored on write. A weight code of 0, 1, 2 or 3 weighs its channel
by 0, 1, 2 or 4. A gain is its mantissa times the gain scale times 2^-shift. STATUS bits 12:9, CODES
and ERROR come from clk_fb through the snapshot and lag the loop by a few cycles. While the filter
is off (off, search, measurement, cal_fail), the capture does not read the detector, so every
channel reads stopped and ERROR reads 0. STATUS bits 0, 1 and 13 are the flags of section Lock
flags and links, on ref_clk.

Register 11 reads the FINE_PER_COARSE that the cold start counted, or the value you wrote, not the
one in use. After a cold start, band tracking uses the step measured in closed loop (section
Closed-loop coarse step), which has no path back to the register block and cannot be read.

## Refused writes

A write that breaks one of the rules below is refused. The register keeps its old value, and
bad_write rises on its port and in STATUS and stays set until the next restart. Only the writable
fields are checked, so a read-modify-write of DIV that carries the read-only n in use back is
accepted.

| Register | Refused when |
|---|---|
| CTRL | mode is 3 (the whole write, restart included, is refused) |
| DIV | n (bits 3:0) is below 9 |
| WEIGHT_UNI, WEIGHT_BI | the four weights do not sum to 4 |
| KP, KI, KP_BI, KI_BI | the mantissa is 0 |
| LOCK | the threshold is outside 1 to 13 or the window outside 2 to 10 |
| CAL | the preset coarse code is above 63 or the window outside 8 to 12 |
| FINE_PER_COARSE | the fine codes per coarse step are below 4.0 (16) or the gain scale is 0 |
| STATUS, CODES, ERROR, COUNT | always |

## Modes

In reference mode the loop uses channel N alone at weight 4 with KP and KI, whatever WEIGHT_UNI
holds. The mode does not set ref_node (CTRL bit 1), which routes the reference into channel N, so
you must set both for a reference node. In unidirectional mode the loop uses WEIGHT_UNI, KP and KI.

In bidirectional mode the node starts with the unidirectional set. Once mesh_locked, synchronised
into ref_clk by two flops, has been high for 256 reference cycles in a row, the node loads
WEIGHT_BI, KP_BI and KI_BI, and STATUS shows state 6 and bit 8. As soon as the synchronised
mesh_locked falls, the node reloads the unidirectional set, and the 256-cycle count starts again
from the next rise. mesh_locked is the AND of every node's locked flag, which the integrator forms.

## Start-up

The sequencer starts whenever the node is enabled: after reset with ENABLE = 1, after a restart
(CTRL bit 5) with enable set, and when you set enable. With enable clear, dco_en is low, the
oscillator stops and the sequencer stays off. A restart also takes the pending n into div_p and
clears bad_write. Every start sends clear with its first code load, which clears locked, lol and
the lock and tracking counters, and measures its windows with the CAL window of that moment.

| State | Value | Meaning |
|---|---|---|
| off | 0 | disabled, or the cycle after a restart |
| load | 1 | first code load in flight |
| search | 2 | binary search over the coarse code |
| pick | 3 | final band chosen |
| measure | 4 | fine span and coarse step measured, results computed |
| run | 5 | filter on with the reference or unidirectional set |
| run bidirectional | 6 | filter on with the bidirectional set |
| cal_fail | 7 | search or handshake failed, filter off |

### Cold start

A cold start (warm start clear) loads coarse 32 and fine 32 and runs a binary search over the
coarse code at fine 32. Each step counts clk_half over 256 reference cycles and keeps its bit when
the count is at most 128, which is the count of a node on target. The last kept code is the final
band c and the last dropped one is c + 1, so the sequencer keeps whichever of the two counted
nearer to 128. Code 0 is counted only when every trial was too fast. cal_fail rises, and the filter
stays off, only when the search ends at code 0 with a count above 128 or at code 63 with a count
below 128.

The measurement then counts clk_half over 2^W reference cycles (W from CAL) at three points: band
c at fine 0 (count A), band c at fine 63 (count B) and band c + 1 at fine 0 (count C). For c = 63
the third point is band 62, and the coarse step is A - C. With the target T = 2^(W-1):

| Result | Formula | Format, clamp |
|---|---|---|
| fine codes per coarse step | 63 (C - A) / (B - A) | 6.2, 4.0 to 63.75 |
| gain scale | 0.0447 T / (B - A) | 1.7, 1/128 to 1.992 |
| fine start code | 63 (T - A) / (B - A) | 6.10, 4.0 to 59.0 |

The constant 0.0447 is the nominal relative fine span, 63 x 0.426 MHz / 600 MHz, so a node with the
nominal fine step gets a gain scale of 1.0 and every node gets the nominal loop gain. A step of 1/16
moved the least phase margin by about 4.2 degrees at ff, so the step of 1/128 moves it by about half
a degree. The model's cold scenario on the committed model tables measured 0.55 at ff, N = 9 and
1.63 at ss, N = 15, and the fine spans of those tables give at most 1.71 (ss, N = 15), so the clamp
at 1.992 leaves room above the slow corner. The first two results are written into register 11. When
either count difference is not positive, register 11 keeps its value and the fine start code is
32.0. The sequencer then loads band c with the fine start code and switches the filter and lock
detection on, in one apply. The apply carries track low, so band tracking waits for the closed-loop
coarse step.

### Closed-loop coarse step

One count moves the counted FINE_PER_COARSE by about four codes, which is too coarse for a band
change under drift. After a cold start the clk_fb domain (zebrel_track) therefore measures the
step in closed loop before locked rises:

1. At the first lock after the start load, locked is held low at the port.
2. x is averaged over 256 clk_fb cycles, and the coarse code steps once with the counted
   FINE_PER_COARSE, up if x is in the upper half of the fine range and down otherwise.
3. After 1024 cycles, x is averaged over 256 cycles again. The difference of the two averages,
   rounded to a quarter code, becomes the FINE_PER_COARSE used by band tracking.
4. The coarse code steps back with the new value, the lock detector starts a fresh window, and
   band tracking starts.

The lock detector is held clear from the first average to the step back, so neither locked nor
lol can rise during the measurement. link_en is already high then (section Lock flags and links). The counted value is kept when a channel with a non-zero
weight stops, when x reaches 0 or 63.0 in the second average, or when the result lies outside 4.00
to 63.75 codes. The value in use holds until the next start. Register 11 keeps the counted value
throughout.

### Warm start

A warm start (warm start set) skips the search and the measurement. It loads the preset coarse code
from CAL and the preset fine code from CAL_FINE into the coarse register, x and the integrator, and
switches the filter and band tracking on in the same apply. FINE_PER_COARSE and the gain scale are
taken from register 11 as they stand, and no closed-loop step is measured. The clk_fb domain also
resets to PRESET_COARSE and PRESET_FINE, so with a warm start strapped by parameters the oscillator
runs at the preset codes from reset.

### Timing

Each search or measurement window costs its length plus about 17 reference cycles: the code load
through the handshake, a settling gap of 8 cycles and the window's last sample. The three divisions
of the measurement take about 155 cycles together.

| Phase | Reference cycles |
|---|---|
| warm start, reset release to first apply | 5 |
| warm start, reset release to run state | 8 |
| cold start, start to the end of the search | about 1630 (six windows), plus 273 when code 0 is counted |
| measurement | 3 (2^W + 17) + 155, so 1742 at W = 9 and 3278 at W = 10 |
| cold start, start to run at W = 10 | about 4900 (98 us) |
| closed-loop coarse step, first lock to locked | about 1600 clk_fb cycles (256 + 1024 + 256, then a lock window of 64 by default) |
| cold start, start to locked at W = 10 | at worst 6818 (136.4 us) at tt, 7062 (141.2 us) at ss and 6792 (135.8 us) at ff |

The warm start figures and the cold start at W = 9 come from tb_logic (`make rtl-test`), with
clk_fb at 50 MHz: the restart write led to the search 9 cycles later, to the measurement after
1630 and to the run state after 3365. In the same run locked rose 1907 cycles after the filter
started, closed-loop coarse step included, with the testbench's behavioural oscillator (290 MHz +
12 MHz a coarse step + 0.426 MHz a fine step) and an ideal detector of 40 ps a tap, from an
arbitrary phase. The W = 10 figure is tb_sequencer's 3277-cycle measurement, in which the
handshake is a 6-cycle testbench model. The times to locked come from the model's cold scenario
(`zebrel-model cold` with tests/cases/model/tables_tt.txt, tables_ss.txt and tables_ff.txt,
model), 24 starts at each corner at N = 9, 12 and 15, with the lock flags of section Lock flags
and links. Before the closed-loop coarse step the worst was about 104 us.

## Clock crossings

Configuration reaches clk_fb only through the apply handshake in zebrel_apply. The sequencer and the
registers form the wanted configuration: weights, gains (mantissa times gain scale, with the shift),
lock threshold and window, fine codes per coarse step of register 11, run and track. Track is high
only in a warm start (track = run and warm), and tells the clk_fb domain to track the band with
register 11 at once instead of measuring the step. Whenever it differs from the configuration last
sent, or a code load or clear is waiting, and no apply is in flight, zebrel_apply copies it into
staged registers and flips a request toggle. Two clk_fb flops synchronise the toggle, and the cycle
in which they differ from the acknowledgement toggle is the one-cycle apply pulse that loads
zebrel_fb's shadow registers. The acknowledgement flips on the same edge and returns through two
ref_clk flops. The staged values hold still from request to acknowledgement, so the shadows never
take a half-changed value, and a change made during an apply leaves with the next one. A round trip
takes about 3 clk_fb and 3 reference cycles.

Nothing is sent while the sequencer is off, so a start leaves as one apply carrying its code load,
clear and configuration. The sequencer opens no count window before its load is acknowledged. If
an apply is not acknowledged within 64 reference cycles (for example because clk_fb has stopped),
cal_fail rises and the filter stays off until the next start.

The band counter counts clk_half in binary, keeps a Gray-coded copy, and reads the copy into ref_clk
through two flops, so a sample can differ from the count only by the one edge in flight. Windows
are counted by difference, so the counter runs freely and wraps at 2^16. Its bus skew must stay
below one clk_half period.

STATUS bits 12:9, CODES and ERROR come through a request and acknowledge snapshot: the clk_fb side
copies the values when a request arrives, and the ref_clk side takes the copy once the
acknowledgement returns, then asks again. They stop updating while clk_fb is stopped. The locked,
lol, cal_fail and bad_write ports change on ref_clk, and link_en on the falling edge of clk_fb.
div_p takes the n in use, which changes only at a restart, while clk_fb runs.

## Lock flags and links

zebrel_fb judges lock on clk_fb with the threshold and window of LOCK, and two flops bring its
locked and lol into ref_clk. The ports and STATUS bits 0 and 1 are qualified there, so that they
still move when clk_fb stops. The band counter's Gray count, read through its two flops, must change
in every 4 reference cycles. Near lock it changes every 2, or every 3 when a sample catches an edge
in flight, so 4 samples without a change mean that clk_half has stopped.

| Flag | Reads 1 when |
|---|---|
| locked | the state is run or run bidirectional, zebrel_fb's locked is 1 and has been 0 since the start, and the Gray count has not stalled |
| lol | zebrel_fb's lol is 1, or the Gray count has stalled after locked rose in this start |

lol stays set until the next start, which clears it two cycles after the write. A disable (CTRL
enable = 0) stops the oscillator, so locked falls at the next cycle and lol rises within 8
reference cycles of the write. The logic bench measures 2 and 7 cycles (case disable).

The link driver of zebrel_node, which carries clk_fb to the neighbours, takes the output link_en.
A node holds link_en low from its reset, from a restart and while it is disabled, and raises it
at its loop's first lock in the start, when zebrel_fb's lock detector first judges the loop
locked. After a cold start that is before the closed-loop coarse step, so locked rises about 1600
cycles later, and the followers pull in and measure their own coarse steps while the node
measures its one. After a warm start the first lock and locked come together. A loss of lock
leaves link_en high, so that one loss of lock does not travel down a chain of followers. A
follower whose input stops reads the channel as stopped, feeds it as zero and holds its
integrator and band tracking, so it keeps its frequency and pulls in only phase when the link
returns.

| Port | Direction | Meaning |
|---|---|---|
| link_en | output | enable of the link driver, 1 lets clk_fb out to the neighbours |

link_en falls at once (asynchronously) when the links stop being allowed. The first lock reaches
ref_clk through two flops, and link_en rises two rising edges of clk_fb and one falling edge after
the flag, so the gated link never starts with a short high phase. STATUS bit 13 shows the ref_clk
flag that link_en follows. The copy of the link driver in front of each channel's own input a,
which matches the link delay, has its enable tied high: a node that waits for its own lock must
still compare its clk_fb. The single-node core
(zebrel_core) has no link driver and leaves link_en unconnected.
