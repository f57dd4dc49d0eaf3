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
* clkbuf_16 is the root of the clk_fb tree and clkbuf_8 of the ref_clk tree. 20 fF stands for about
* 130 um of wire from the analog edge to each root, and 100 fF and 50 fF for the first level of each
* tree behind its root.
xroot_fb clk_fb vss vss vdd vdd tree_fb_logic sky130_fd_sc_hd__clkbuf_16
xroot_ref ref_clk vss vss vdd vdd tree_ref_logic sky130_fd_sc_hd__clkbuf_8
cwire_fb clk_fb vss 20f
cwire_ref ref_clk vss 20f
cwire_tree_fb tree_fb_logic vss 100f
cwire_tree_ref tree_ref_logic vss 50f

* Draw the logic's clock charge from vdd
* The flop counts come from the synthesised logic (logic_flops.spice). Each tree ends in one
* clkbuf_4 for every 16 flops, with 2 fF of wire a flop. On each edge half of the flops hold their
* data and half toggle through an inverter. A toggling flop's output rises on one edge and its
* inverter's output on the next, so the charge of one edge changes by a few percent from one
* reference cycle to the next. The few clk_half flops keep the single buffer above. Each line is
* one kit cell multiplied by its count, which the bench copies from the kit.
.param fb_flops={flops_clk_fb_rise + flops_clk_fb_fall}
.param fb_rise_toggle={floor(flops_clk_fb_rise / 2)}
.param fb_fall_toggle={floor(flops_clk_fb_fall / 2)}
.param ref_toggle={floor(flops_ref_clk_rise / 2)}
xleaf_fb tree_fb_logic vss vss vdd vdd leaf_fb sky130_fd_sc_hd__clkbuf_4_merged count={ceil(fb_flops / 16)}
xleaf_ref tree_ref_logic vss vss vdd vdd leaf_ref sky130_fd_sc_hd__clkbuf_4_merged count={ceil(flops_ref_clk_rise / 16)}
cwire_leaf_fb leaf_fb vss {2f * fb_flops}
cwire_leaf_ref leaf_ref vss {2f * flops_ref_clk_rise}

* Rising clk_fb
xfb_rise_hold leaf_fb vss rst_n vss vss vdd vdd fb_rise_hold_q sky130_fd_sc_hd__dfrtp_1_merged
+ count={flops_clk_fb_rise - fb_rise_toggle}
xfb_rise_toggle leaf_fb fb_rise_d rst_n vss vss vdd vdd fb_rise_q sky130_fd_sc_hd__dfrtp_1_merged count={fb_rise_toggle}
xfb_rise_inv fb_rise_q vss vss vdd vdd fb_rise_d sky130_fd_sc_hd__inv_1_merged count={fb_rise_toggle}

* Falling clk_fb
xfb_fall_hold leaf_fb vss rst_n vss vss vdd vdd fb_fall_hold_q sky130_fd_sc_hd__dfrtn_1_merged
+ count={flops_clk_fb_fall - fb_fall_toggle}
xfb_fall_toggle leaf_fb fb_fall_d rst_n vss vss vdd vdd fb_fall_q sky130_fd_sc_hd__dfrtn_1_merged count={fb_fall_toggle}
xfb_fall_inv fb_fall_q vss vss vdd vdd fb_fall_d sky130_fd_sc_hd__inv_1_merged count={fb_fall_toggle}

* Rising ref_clk
xref_hold leaf_ref vss rst_n vss vss vdd vdd ref_hold_q sky130_fd_sc_hd__dfrtp_1_merged
+ count={flops_ref_clk_rise - ref_toggle}
xref_toggle leaf_ref ref_d rst_n vss vss vdd vdd ref_q sky130_fd_sc_hd__dfrtp_1_merged count={ref_toggle}
xref_inv ref_q vss vss vdd vdd ref_d sky130_fd_sc_hd__inv_1_merged count={ref_toggle}
