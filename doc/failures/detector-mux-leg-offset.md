# Detector inputs on different mux legs

## Seen
Finding F17 of the design review: mux_a passed clk_fb through its in1 leg with a fixed select, while mux_b passed a neighbour through its in0 leg. The detector bench at tt (schematic, with the wire capacitors), with mux_a wired that way and mux_b in neighbour mode, put the switching point of bb at -14.17 ps at the mux pins, after a late and after an early b alike. The review had estimated 2 to 3 ps a link.

## Cause
The two legs meet in a NAND whose nfets are stacked. With sel = 0 the in1 leg holds the top nfet on, so a rising output also charges the node between the nfets, and the b path rose about 14 ps later than the a path.

## Fix
mux_a takes clk_fb on both inputs and the select ref_node, so a and b pass the same leg in either mode. The detector bench now finds the switching point in both modes: -0.07 and 0.34 ps at tt, 0.06 and 0.59 ps at ss, -0.11 and 0.09 ps at ff (reference and neighbour mode).
