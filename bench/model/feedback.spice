* Zebrel model fit, feedback divider and the clock loads on the oscillator's tree
.include "zebrel_divider.spice"
.include "kit_cells.spice"

* Divide by N from the far end of the tree, modulus through the logic's drive
* The divider, the retime and their clock loads draw from vdd, as in the core, and load the ring's
* tree, so every point is taken with them running.
vp0 p0_source 0 {@P0@ * vdd}
vp1 p1_source 0 {@P1@ * vdd}
vp2 p2_source 0 {@P2@ * vdd}
xdrive_p0 p0_source p0 zebrel_drive
xdrive_p1 p1_source p1 zebrel_drive
xdrive_p2 p2_source p2 zebrel_drive
xdiv vdd 0 clk_out p0 p1 p2 div_out clk_half zebrel_divider
xretime vdd 0 div_out clk_out clk_fb zebrel_retime

* Load clk_fb with the channel's a mux and the logic clock root, as in the loop
xmux_a vdd 0 clk_fb clk_fb vdd det_a zebrel_mux
xroot_fb clk_fb 0 0 vdd vdd tree_fb_logic sky130_fd_sc_hd__clkbuf_16
cwire_fb clk_fb 0 20f
cwire_tree_fb tree_fb_logic 0 100f

* Load clk_half with the band counter's clock buffer, as in the loop
xload_half clk_half 0 0 vdd vdd load_half sky130_fd_sc_hd__clkbuf_1
cwire_half clk_half 0 15f
