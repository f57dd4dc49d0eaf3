# Logic register map

The register block sits on ref_clk. You write a register by presenting `addr` and `wdata` with `we` high for one rising edge of ref_clk, and you read it by presenting `addr` and taking `rdata`, which is combinational. Addresses 9 to 15 read as 0 and ignore writes. Every reset value comes from a parameter of zebrel_logic, so an integrator can strap a warm start without touching the bus.

## Registers

| Address | Name | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable (drives dco_en) | read/write | 1 |
| | | 1 | ref_node | read/write | 1 |
| | | 3:2 | mode: 0 reference, 1 unidirectional, 2 bidirectional | read/write | 0 |
| | | 4 | warm start | read/write | 1 |
| | | 5 | restart | write 1, reads 0 | 0 |
| 1 | DIV | 3:0 | n, 9 to 15, taken at the next restart | read/write | 12 |
| | | 11:8 | n in use | read only | 12 |
| 2 | WEIGHT_UNI | 7:0 | weight codes, N in 1:0, W in 3:2, S in 5:4, E in 7:6 | read/write | 0x03 |
| 3 | KP | 3:0 | mantissa | read/write | 1 |
| | | 7:4 | shift | read/write | 2 |
| 4 | KI | 3:0 | mantissa | read/write | 1 |
| | | 7:4 | shift | read/write | 7 |
| 5 | CAL_COARSE | 5:0 | preset coarse code | read/write | 32 |
| 6 | CAL_FINE | 15:0 | preset fine code, 6 integer and 10 fractional bits | read/write | 0x8000 (32.0) |
| 7 | STATUS | 5:0 | fine code (integer part of the filter output) | read only | |
| | | 11:6 | coarse code | read only | |
| | | 15 | bad_write | read only | 0 |
| 8 | ERROR | 15:0 | last combined error, signed, 2 fractional bits | read only | |

A weight code of 0, 1, 2 or 3 weighs its channel by 0, 1, 2 or 4. Keep the weights of a node summing to 4. A gain is its mantissa times 2^-shift, so the defaults are Kp = 2^-2 and Ki = 2^-7.

## Modes

In reference mode the combiner uses channel N alone at weight 4, whatever WEIGHT_UNI holds, and ref_node routes the reference into that channel. Unidirectional mode uses WEIGHT_UNI. Bidirectional mode is accepted and, until its own weight and gain registers exist, runs with WEIGHT_UNI, KP and KI. Mode 3 is refused.

## Restart and warm start

Writing CTRL with restart set takes the pending n into div_p and clears bad_write. With warm start set, the same restart loads CAL_COARSE into the coarse code at once and, three or four clk_fb cycles later, loads CAL_FINE into the integrator and the filter output. With warm start clear, the restart leaves both codes where they are. After rst_n, the codes start from the reset values of CAL_COARSE and CAL_FINE.

## Refused writes

A DIV write outside 9 to 15 and a CTRL write with mode 3 are refused. The register keeps its old value and bad_write is set, both on its port and in STATUS. bad_write stays set until the next restart.

## Clock crossings

WEIGHT_UNI, KP, KI, the mode and CAL_FINE are used by the clk_fb logic without synchronisers. Change them while the loop is held or where one cycle of mixed old and new bits does no harm. The restart reaches clk_fb through a toggle synchroniser. STATUS and ERROR are copied from clk_fb through a request and acknowledge handshake, so they lag by a few cycles and stop updating while clk_fb is stopped.
