# A neighbour clock stopped high still feeds the filter

In the logic bench's stopped-input case (typed tt table, `bench/local tt bench/logic/run`, and the
fitted tt table of the day in build/model-fit), node (0,1) of a locked unidirectional 2x2 is halted
at reference cycle 5529. With its clk_fb stopped low, node (1,1) flags channel N as stopped in
STATUS 5 cycles later, raises lol after 10 cycles, and reads ERROR as +-2 quarter codes while the
bench holds channel W at +-1, so channel N is fed as zero. With clk_fb stopped high, lol still
rises after 9 cycles, but STATUS never flags channel N (bits 12:9 stay at 0xc, the two channels
without a neighbour), and ERROR reads 28 or 32 quarter codes: the W term plus channel N at +15
with weight 2.

Cause: not the logic. zebrel_capture flags a channel whose toggle is unchanged at two
consecutive falling-edge captures (`stopped[i]`), as the register map specifies. The detector,
and the model's copy of it, flips the toggle at every strobe, the rising edge of a AND b. With b
held high, every rising edge of a (the node's own clk_fb) strobes a comparison with b leading by
far, so the toggle keeps flipping once a cycle and the channel looks live and saturated. The
model's own stopped scenario shows the same (failure note "A neighbour clock stopped high is not
seen as stopped").

Fix: the detector's toggle now flips at every rising edge of input b, and the model's detector
follows it (failure note "A neighbour clock stopped high is not seen as stopped"). With that
change the logic bench (`signoff sim signoff/zebrel.toml logic --corner tt`, model) passed all
475 checks, the stopped-high case included, with logic.failures = 0.
