* Zebrel single-node core

.subckt zebrel_core vdd vdd_dco vss ref_in ref_node nbr_n dco_en p0 p1 p2 cen0 cen1 cen2 cen3 cen4
+ cen5 cen6 cen7 cen8 cen9 cen10 cen11 cen12 cen13 cen14 cen15 cen16 cen17 cen18 cen19 cen20 cen21
+ cen22 cen23 cen24 cen25 cen26 cen27 cen28 cen29 cen30 cen31 cen32 cen33 cen34 cen35 cen36 cen37
+ cen38 cen39 cen40 cen41 cen42 cen43 cen44 cen45 cen46 cen47 cen48 cen49 cen50 cen51 cen52 cen53
+ cen54 cen55 cen56 cen57 cen58 cen59 cen60 cen61 cen62 cenb0 cenb1 cenb2 cenb3 cenb4 cenb5 cenb6
+ cenb7 cenb8 cenb9 cenb10 cenb11 cenb12 cenb13 cenb14 cenb15 cenb16 cenb17 cenb18 cenb19 cenb20
+ cenb21 cenb22 cenb23 cenb24 cenb25 cenb26 cenb27 cenb28 cenb29 cenb30 cenb31 cenb32 cenb33 cenb34
+ cenb35 cenb36 cenb37 cenb38 cenb39 cenb40 cenb41 cenb42 cenb43 cenb44 cenb45 cenb46 cenb47 cenb48
+ cenb49 cenb50 cenb51 cenb52 cenb53 cenb54 cenb55 cenb56 cenb57 cenb58 cenb59 cenb60 cenb61 cenb62
+ fen0 fen1 fen2 fen3 fen4 fen5 fen6 fen7 fen8 fen9 fen10 fen11 fen12 fen13 fen14 fen15 fen16 fen17
+ fen18 fen19 fen20 fen21 fen22 fen23 fen24 fen25 fen26 fen27 fen28 fen29 fen30 fen31 fen32 fen33
+ fen34 fen35 fen36 fen37 fen38 fen39 fen40 fen41 fen42 fen43 fen44 fen45 fen46 fen47 fen48 fen49
+ fen50 fen51 fen52 fen53 fen54 fen55 fen56 fen57 fen58 fen59 fen60 fen61 fen62 fenb0 fenb1 fenb2
+ fenb3 fenb4 fenb5 fenb6 fenb7 fenb8 fenb9 fenb10 fenb11 fenb12 fenb13 fenb14 fenb15 fenb16 fenb17
+ fenb18 fenb19 fenb20 fenb21 fenb22 fenb23 fenb24 fenb25 fenb26 fenb27 fenb28 fenb29 fenb30 fenb31
+ fenb32 fenb33 fenb34 fenb35 fenb36 fenb37 fenb38 fenb39 fenb40 fenb41 fenb42 fenb43 fenb44 fenb45
+ fenb46 fenb47 fenb48 fenb49 fenb50 fenb51 fenb52 fenb53 fenb54 fenb55 fenb56 fenb57 fenb58 fenb59
+ fenb60 fenb61 fenb62 clk_out tree_fb clk_fb clk_half ref_clk bb t0 t1 t2 t3 t4 t5 t6 t7 toggle

* Reference receiver
xrx vdd vss ref_in ref_clk zebrel_schmitt

* Oscillator and local tree driver on their own supply
* The enables and dco_en come from the logic on vdd, so an enable held high follows vdd. clk_out
* swings on vdd_dco into the tree, the divider and the retime, which switch at half of vdd.
xdco vdd_dco vss dco_en cen0 cen1 cen2 cen3 cen4 cen5 cen6 cen7 cen8 cen9 cen10 cen11 cen12 cen13 cen14
+ cen15 cen16 cen17 cen18 cen19 cen20 cen21 cen22 cen23 cen24 cen25 cen26 cen27 cen28 cen29 cen30
+ cen31 cen32 cen33 cen34 cen35 cen36 cen37 cen38 cen39 cen40 cen41 cen42 cen43 cen44 cen45 cen46
+ cen47 cen48 cen49 cen50 cen51 cen52 cen53 cen54 cen55 cen56 cen57 cen58 cen59 cen60 cen61 cen62
+ cenb0 cenb1 cenb2 cenb3 cenb4 cenb5 cenb6 cenb7 cenb8 cenb9 cenb10 cenb11 cenb12 cenb13 cenb14
+ cenb15 cenb16 cenb17 cenb18 cenb19 cenb20 cenb21 cenb22 cenb23 cenb24 cenb25 cenb26 cenb27 cenb28
+ cenb29 cenb30 cenb31 cenb32 cenb33 cenb34 cenb35 cenb36 cenb37 cenb38 cenb39 cenb40 cenb41 cenb42
+ cenb43 cenb44 cenb45 cenb46 cenb47 cenb48 cenb49 cenb50 cenb51 cenb52 cenb53 cenb54 cenb55 cenb56
+ cenb57 cenb58 cenb59 cenb60 cenb61 cenb62 fen0 fen1 fen2 fen3 fen4 fen5 fen6 fen7 fen8 fen9 fen10
+ fen11 fen12 fen13 fen14 fen15 fen16 fen17 fen18 fen19 fen20 fen21 fen22 fen23 fen24 fen25 fen26
+ fen27 fen28 fen29 fen30 fen31 fen32 fen33 fen34 fen35 fen36 fen37 fen38 fen39 fen40 fen41 fen42
+ fen43 fen44 fen45 fen46 fen47 fen48 fen49 fen50 fen51 fen52 fen53 fen54 fen55 fen56 fen57 fen58
+ fen59 fen60 fen61 fen62 fenb0 fenb1 fenb2 fenb3 fenb4 fenb5 fenb6 fenb7 fenb8 fenb9 fenb10 fenb11
+ fenb12 fenb13 fenb14 fenb15 fenb16 fenb17 fenb18 fenb19 fenb20 fenb21 fenb22 fenb23 fenb24 fenb25
+ fenb26 fenb27 fenb28 fenb29 fenb30 fenb31 fenb32 fenb33 fenb34 fenb35 fenb36 fenb37 fenb38 fenb39
+ fenb40 fenb41 fenb42 fenb43 fenb44 fenb45 fenb46 fenb47 fenb48 fenb49 fenb50 fenb51 fenb52 fenb53
+ fenb54 fenb55 fenb56 fenb57 fenb58 fenb59 fenb60 fenb61 fenb62 osc zebrel_dco
xbuf vdd_dco vss osc clk_out zebrel_outbuf

* Feedback divider, taken from the far end of the tree
xdiv vdd vss tree_fb p0 p1 p2 div_out clk_half zebrel_divider
xretime vdd vss div_out tree_fb clk_fb zebrel_retime

* Channel N input muxes
* The copy on a takes clk_fb on both inputs and shares the select, so a and b pass the same
* leg of their muxes in either mode and see one delay.
xmux_a vdd vss clk_fb clk_fb ref_node det_a zebrel_mux
xmux_b vdd vss nbr_n ref_clk ref_node det_b zebrel_mux
xdet vdd vss det_a det_b bb t0 t1 t2 t3 t4 t5 t6 t7 toggle zebrel_detector

* Supply decoupling, one decap for each pin
xdecap vdd vss zebrel_decap
xdecap_dco vdd_dco vss zebrel_decap_dco

.ends zebrel_core
