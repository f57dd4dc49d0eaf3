* Zebrel loop loads of the logic

* Load the detector outputs as the logic does
* Each output feeds the D pin of one capture flop. inv_1 stands for that pin with somewhat more
* gate (0.65 and 1.0 um against 0.42 and 0.42 um), and 15 fF for about 100 um of wire to the logic.
xload_bb bb vss vss vdd vdd load_bb sky130_fd_sc_hd__inv_1
xload_t0 t0 vss vss vdd vdd load_t0 sky130_fd_sc_hd__inv_1
xload_t1 t1 vss vss vdd vdd load_t1 sky130_fd_sc_hd__inv_1
xload_t2 t2 vss vss vdd vdd load_t2 sky130_fd_sc_hd__inv_1
xload_t3 t3 vss vss vdd vdd load_t3 sky130_fd_sc_hd__inv_1
xload_t4 t4 vss vss vdd vdd load_t4 sky130_fd_sc_hd__inv_1
xload_t5 t5 vss vss vdd vdd load_t5 sky130_fd_sc_hd__inv_1
xload_t6 t6 vss vss vdd vdd load_t6 sky130_fd_sc_hd__inv_1
xload_t7 t7 vss vss vdd vdd load_t7 sky130_fd_sc_hd__inv_1
xload_toggle toggle vss vss vdd vdd load_toggle sky130_fd_sc_hd__inv_1
cwire_bb bb vss 15f
cwire_t0 t0 vss 15f
cwire_t1 t1 vss 15f
cwire_t2 t2 vss 15f
cwire_t3 t3 vss 15f
cwire_t4 t4 vss 15f
cwire_t5 t5 vss 15f
cwire_t6 t6 vss 15f
cwire_t7 t7 vss 15f
cwire_toggle toggle vss 15f

* Load the band-counter clock
* clk_half clocks only the Gray counter's few flops, through one small buffer (clkbuf_1 input)
* and about 100 um of wire.
xload_half clk_half vss vss vdd vdd load_half sky130_fd_sc_hd__clkbuf_1
cwire_half clk_half vss 15f

* Load the logic clocks with their tree roots
* clkbuf_16 is the root of the clk_fb tree (about 300 flops) and clkbuf_8 of the ref_clk tree
* (about 150 flops). 20 fF stands for about 130 um of wire from the analog edge to each root, and
* 100 fF and 50 fF for the first level of each tree behind its root.
xroot_fb clk_fb vss vss vdd vdd tree_fb_logic sky130_fd_sc_hd__clkbuf_16
xroot_ref ref_clk vss vss vdd vdd tree_ref_logic sky130_fd_sc_hd__clkbuf_8
cwire_fb clk_fb vss 20f
cwire_ref ref_clk vss 20f
cwire_tree_fb tree_fb_logic vss 100f
cwire_tree_ref tree_ref_logic vss 50f
