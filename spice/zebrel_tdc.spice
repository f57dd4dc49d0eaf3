* Zebrel tapped-buffer TDC

.subckt zebrel_tdc vdd vss a b t0 t1 t2 t3 t4 t5 t6 t7 toggle

* Junctions are 0.29 um long: as = ad = 0.29 w um^2, ps = pd = 2 (w + 0.29) um.

* Start on the first edge
* Two pfet stacks with the inputs swapped give a and b the same load and delay.
xstart_p1a start_mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the series pair pulls up like one minimum pfet
xstart_p1b start_n b start_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the series pair pulls up like one minimum pfet
xstart_p2b start_mid2 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the series pair pulls up like one minimum pfet
xstart_p2a start_n a start_mid2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the series pair pulls up like one minimum pfet
xstart_na start_n a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, sets the fast falling edge
xstart_nb start_n b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, sets the fast falling edge
* The narrow pfet of the start inverter keeps the first threshold one LSB from zero under the
* sample clocks' wire load.
xstart_ip start start_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 $ narrow, delays the rising start by about 12 ps
xstart_in start start_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the reset edge

* Stop on the second edge
* Two nfet stacks with the inputs swapped give a and b the same load and delay.
xstop_pa stop_n a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, as the start gate's devices
xstop_pb stop_n b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, as the start gate's devices
xstop_n1a stop_n a stop_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the series pair pulls down like one minimum nfet
xstop_n1b stop_mid1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the series pair pulls down like one minimum nfet
xstop_n2b stop_n b stop_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the series pair pulls down like one minimum nfet
xstop_n2a stop_mid2 a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the series pair pulls down like one minimum nfet

* Delay the stop by one buffer
* This puts the first threshold one LSB from zero, so m counts whole LSBs of the edge difference.
xstop_p stop stop_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ four times minimum, the fast rise on the stop edge
xstop_n stop stop_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 with its pfet, only the reset edge
xstop_delayed_p stop_delayed_n stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, only the reset edge
xstop_delayed_n stop_delayed_n stop vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ four times minimum, the fast fall on the stop edge

* Drive the sample clocks
xsample_p sample stop_delayed_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.3 pd=7.3 $ four times minimum, eight flops and 9 fF of clock wire
xsample_n sample stop_delayed_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ 2:1 with its pfet for balanced edges
xsample_n_p sample_n sample vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.3 pd=7.3 $ four times minimum, eight flops and 9 fF of clock wire
xsample_n_n sample_n sample vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ 2:1 with its pfet for balanced edges

* Delay the start through eight buffers
* Each buffer is skewed for the rising start edge, so one buffer with its flop and wire load is
* near 53 ps at tt.
* The falling edge is slow, which is harmless because the line has half a period to clear.
xline0_1p line0_n start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
xline0_1n line0_n start vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the fast fall on the start edge
xline0_2p tap0 line0_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ four times minimum, the fast rise into a buffer, a flop and 1 fF
xline0_2n tap0 line0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
* Delay to tap 1
xline1_1p line1_n tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
xline1_1n line1_n tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the fast fall on the start edge
xline1_2p tap1 line1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ four times minimum, the fast rise into a buffer, a flop and 1 fF
xline1_2n tap1 line1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
* Delay to tap 2
xline2_1p line2_n tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
xline2_1n line2_n tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the fast fall on the start edge
xline2_2p tap2 line2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ four times minimum, the fast rise into a buffer, a flop and 1 fF
xline2_2n tap2 line2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
* Delay to tap 3
xline3_1p line3_n tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
xline3_1n line3_n tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the fast fall on the start edge
xline3_2p tap3 line3_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ four times minimum, the fast rise into a buffer, a flop and 1 fF
xline3_2n tap3 line3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
* Delay to tap 4
xline4_1p line4_n tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
xline4_1n line4_n tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the fast fall on the start edge
xline4_2p tap4 line4_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ four times minimum, the fast rise into a buffer, a flop and 1 fF
xline4_2n tap4 line4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
* Delay to tap 5
xline5_1p line5_n tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
xline5_1n line5_n tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the fast fall on the start edge
xline5_2p tap5 line5_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ four times minimum, the fast rise into a buffer, a flop and 1 fF
xline5_2n tap5 line5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
* Delay to tap 6
xline6_1p line6_n tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
xline6_1n line6_n tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the fast fall on the start edge
xline6_2p tap6 line6_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ four times minimum, the fast rise into a buffer, a flop and 1 fF
xline6_2n tap6 line6_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
* Delay to tap 7
xline7_1p line7_n tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
xline7_1n line7_n tap6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the fast fall on the start edge
xline7_2p tap7 line7_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ four times minimum, the fast rise into a buffer, a flop and 1 fF
xline7_2n tap7 line7_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only the slow reset edge
* Load the last tap like the others
xline_end_p line_end tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ copies a buffer input, so tap 7 is loaded like the others
xline_end_n line_end tap7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ copies a buffer input, so tap 7 is loaded like the others

* Sample tap 0
* Flops use minimum balanced devices, since each drives only its feedback and a logic input.
* An inverter separates the master from the slave, because the charge of the slave's old state
* otherwise pushed a near-threshold master toward the previous count.
xflop0_mtn tap0 sample_n master0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the master node is light
xflop0_mtp tap0 sample master0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop0_mip master0_n master0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop0_min master0_n master0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop0_mfp1 master0_fp master0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop0_mfp2 master0 sample_n master0_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop0_mfn2 master0 sample master0_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop0_mfn1 master0_fn master0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop0_oip master0_out master0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, drives only the slave gate
xflop0_oin master0_out master0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, drives only the slave gate
xflop0_stn master0_out sample slave0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the slave node is light
xflop0_stp master0_out sample_n slave0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop0_sip slave0_n slave0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop0_sin slave0_n slave0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop0_sfp1 slave0_fp slave0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop0_sfp2 slave0 sample slave0_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop0_sfn2 slave0 sample_n slave0_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop0_sfn1 slave0_fn slave0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop0_qp t0 slave0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, a logic input and its wire
xflop0_qn t0 slave0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, a logic input and its wire

* Sample tap 1
xflop1_mtn tap1 sample_n master1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the master node is light
xflop1_mtp tap1 sample master1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop1_mip master1_n master1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop1_min master1_n master1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop1_mfp1 master1_fp master1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop1_mfp2 master1 sample_n master1_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop1_mfn2 master1 sample master1_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop1_mfn1 master1_fn master1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop1_oip master1_out master1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, drives only the slave gate
xflop1_oin master1_out master1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, drives only the slave gate
xflop1_stn master1_out sample slave1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the slave node is light
xflop1_stp master1_out sample_n slave1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop1_sip slave1_n slave1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop1_sin slave1_n slave1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop1_sfp1 slave1_fp slave1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop1_sfp2 slave1 sample slave1_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop1_sfn2 slave1 sample_n slave1_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop1_sfn1 slave1_fn slave1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop1_qp t1 slave1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, a logic input and its wire
xflop1_qn t1 slave1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, a logic input and its wire

* Sample tap 2
xflop2_mtn tap2 sample_n master2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the master node is light
xflop2_mtp tap2 sample master2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop2_mip master2_n master2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop2_min master2_n master2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop2_mfp1 master2_fp master2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop2_mfp2 master2 sample_n master2_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop2_mfn2 master2 sample master2_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop2_mfn1 master2_fn master2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop2_oip master2_out master2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, drives only the slave gate
xflop2_oin master2_out master2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, drives only the slave gate
xflop2_stn master2_out sample slave2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the slave node is light
xflop2_stp master2_out sample_n slave2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop2_sip slave2_n slave2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop2_sin slave2_n slave2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop2_sfp1 slave2_fp slave2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop2_sfp2 slave2 sample slave2_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop2_sfn2 slave2 sample_n slave2_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop2_sfn1 slave2_fn slave2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop2_qp t2 slave2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, a logic input and its wire
xflop2_qn t2 slave2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, a logic input and its wire

* Sample tap 3
xflop3_mtn tap3 sample_n master3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the master node is light
xflop3_mtp tap3 sample master3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop3_mip master3_n master3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop3_min master3_n master3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop3_mfp1 master3_fp master3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop3_mfp2 master3 sample_n master3_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop3_mfn2 master3 sample master3_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop3_mfn1 master3_fn master3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop3_oip master3_out master3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, drives only the slave gate
xflop3_oin master3_out master3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, drives only the slave gate
xflop3_stn master3_out sample slave3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the slave node is light
xflop3_stp master3_out sample_n slave3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop3_sip slave3_n slave3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop3_sin slave3_n slave3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop3_sfp1 slave3_fp slave3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop3_sfp2 slave3 sample slave3_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop3_sfn2 slave3 sample_n slave3_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop3_sfn1 slave3_fn slave3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop3_qp t3 slave3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, a logic input and its wire
xflop3_qn t3 slave3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, a logic input and its wire

* Sample tap 4
xflop4_mtn tap4 sample_n master4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the master node is light
xflop4_mtp tap4 sample master4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop4_mip master4_n master4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop4_min master4_n master4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop4_mfp1 master4_fp master4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop4_mfp2 master4 sample_n master4_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop4_mfn2 master4 sample master4_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop4_mfn1 master4_fn master4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop4_oip master4_out master4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, drives only the slave gate
xflop4_oin master4_out master4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, drives only the slave gate
xflop4_stn master4_out sample slave4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the slave node is light
xflop4_stp master4_out sample_n slave4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop4_sip slave4_n slave4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop4_sin slave4_n slave4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop4_sfp1 slave4_fp slave4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop4_sfp2 slave4 sample slave4_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop4_sfn2 slave4 sample_n slave4_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop4_sfn1 slave4_fn slave4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop4_qp t4 slave4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, a logic input and its wire
xflop4_qn t4 slave4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, a logic input and its wire

* Sample tap 5
xflop5_mtn tap5 sample_n master5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the master node is light
xflop5_mtp tap5 sample master5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop5_mip master5_n master5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop5_min master5_n master5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop5_mfp1 master5_fp master5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop5_mfp2 master5 sample_n master5_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop5_mfn2 master5 sample master5_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop5_mfn1 master5_fn master5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop5_oip master5_out master5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, drives only the slave gate
xflop5_oin master5_out master5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, drives only the slave gate
xflop5_stn master5_out sample slave5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the slave node is light
xflop5_stp master5_out sample_n slave5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop5_sip slave5_n slave5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop5_sin slave5_n slave5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop5_sfp1 slave5_fp slave5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop5_sfp2 slave5 sample slave5_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop5_sfn2 slave5 sample_n slave5_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop5_sfn1 slave5_fn slave5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop5_qp t5 slave5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, a logic input and its wire
xflop5_qn t5 slave5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, a logic input and its wire

* Sample tap 6
xflop6_mtn tap6 sample_n master6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the master node is light
xflop6_mtp tap6 sample master6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop6_mip master6_n master6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop6_min master6_n master6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop6_mfp1 master6_fp master6_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop6_mfp2 master6 sample_n master6_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop6_mfn2 master6 sample master6_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop6_mfn1 master6_fn master6_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop6_oip master6_out master6_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, drives only the slave gate
xflop6_oin master6_out master6_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, drives only the slave gate
xflop6_stn master6_out sample slave6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the slave node is light
xflop6_stp master6_out sample_n slave6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop6_sip slave6_n slave6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop6_sin slave6_n slave6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop6_sfp1 slave6_fp slave6_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop6_sfp2 slave6 sample slave6_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop6_sfn2 slave6 sample_n slave6_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop6_sfn1 slave6_fn slave6_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop6_qp t6 slave6_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, a logic input and its wire
xflop6_qn t6 slave6_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, a logic input and its wire

* Sample tap 7
xflop7_mtn tap7 sample_n master7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the master node is light
xflop7_mtp tap7 sample master7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop7_mip master7_n master7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop7_min master7_n master7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop7_mfp1 master7_fp master7_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop7_mfp2 master7 sample_n master7_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop7_mfn2 master7 sample master7_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop7_mfn1 master7_fn master7_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop7_oip master7_out master7_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, drives only the slave gate
xflop7_oin master7_out master7_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, drives only the slave gate
xflop7_stn master7_out sample slave7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the slave node is light
xflop7_stp master7_out sample_n slave7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xflop7_sip slave7_n slave7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xflop7_sin slave7_n slave7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xflop7_sfp1 slave7_fp slave7_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop7_sfp2 slave7 sample slave7_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop7_sfn2 slave7 sample_n slave7_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop7_sfn1 slave7_fn slave7_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xflop7_qp t7 slave7_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, a logic input and its wire
xflop7_qn t7 slave7_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, a logic input and its wire

* Buffer b into the toggle clock
xclock_b_n_p b_n b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, the second inverter and four clock gates
xclock_b_n_n b_n b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, the second inverter and four clock gates
xclock_b_p_p b_p b_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, four clock gates
xclock_b_p_n b_p b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, four clock gates

* Flip the toggle at every rising edge of b
* A flop whose input is its own inverted state, clocked by b alone rather than by the sample
* clock. A b held high then stops it, although every rising edge of a still strobes a comparison.
* It has no reset and may come up in either state, because the logic only looks for a change.
xtoggle_mtn toggle_next b_n toggle_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the master node is light
xtoggle_mtp toggle_next b_p toggle_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xtoggle_mip toggle_master_n toggle_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xtoggle_min toggle_master_n toggle_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xtoggle_mfp1 toggle_master_fp toggle_master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xtoggle_mfp2 toggle_master b_n toggle_master_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xtoggle_mfn2 toggle_master b_p toggle_master_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xtoggle_mfn1 toggle_master_fn toggle_master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xtoggle_oip toggle_master_out toggle_master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, drives only the slave gate
xtoggle_oin toggle_master_out toggle_master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, drives only the slave gate
xtoggle_stn toggle_master_out b_p toggle_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the slave node is light
xtoggle_stp toggle_master_out b_n toggle_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xtoggle_sip toggle_slave_n toggle_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xtoggle_sin toggle_slave_n toggle_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xtoggle_sfp1 toggle_slave_fp toggle_slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xtoggle_sfp2 toggle_slave b_p toggle_slave_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xtoggle_sfn2 toggle_slave b_n toggle_slave_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xtoggle_sfn1 toggle_slave_fn toggle_slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xtoggle_qp toggle toggle_slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, a logic input and the feedback inverter
xtoggle_qn toggle toggle_slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, a logic input and the feedback inverter
* Feed the inverted state back
xtoggle_np toggle_next toggle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, the master gate is its only load
xtoggle_nn toggle_next toggle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, the master gate is its only load

* Load a like b
* The same clock buffer and a copy of the toggle flop, so that a and b see the same gate load
* and the arbiter and the TDC stay symmetric. The copy's output is not used.
xclock_a_n_p a_n a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ copies the b clock buffer, so a sees the same load
xclock_a_n_n a_n a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ copies the b clock buffer, so a sees the same load
xclock_a_p_p a_p a_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ copies the b clock buffer, so a sees the same load
xclock_a_p_n a_p a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ copies the b clock buffer, so a sees the same load
xdummy_mtn dummy_next a_n dummy_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the master node is light
xdummy_mtp dummy_next a_p dummy_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xdummy_mip dummy_master_n dummy_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xdummy_min dummy_master_n dummy_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xdummy_mfp1 dummy_master_fp dummy_master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xdummy_mfp2 dummy_master a_n dummy_master_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xdummy_mfn2 dummy_master a_p dummy_master_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xdummy_mfn1 dummy_master_fn dummy_master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xdummy_oip dummy_master_out dummy_master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, drives only the slave gate
xdummy_oin dummy_master_out dummy_master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, drives only the slave gate
xdummy_stn dummy_master_out a_p dummy_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the slave node is light
xdummy_stp dummy_master_out a_n dummy_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, pairs with the gate's nfet
xdummy_sip dummy_slave_n dummy_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 for balanced edges into four small gates
xdummy_sin dummy_slave_n dummy_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 for balanced edges into four small gates
xdummy_sfp1 dummy_slave_fp dummy_slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xdummy_sfp2 dummy_slave a_p dummy_slave_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xdummy_sfn2 dummy_slave a_n dummy_slave_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xdummy_sfn1 dummy_slave_fn dummy_slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper, off while the gate is open
xdummy_qp dummy dummy_slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, as the toggle flop's output
xdummy_qn dummy dummy_slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, as the toggle flop's output
xdummy_np dummy_next dummy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1, the master gate is its only load
xdummy_nn dummy_next dummy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1, the master gate is its only load

* Estimate wire loads
cwire_start start vss 1f $ about 5 um to the first buffer
cwire_stop stop vss 1f $ about 5 um to the next inverter
cwire_stop_delayed stop_delayed_n vss 1f $ about 5 um to the sample driver
cwire_sample sample vss 9f $ 45 um along the eight flops
cwire_sample_n sample_n vss 9f $ 45 um along the eight flops
cwire_tap0 tap0 vss 1f $ about 5 um to its flop and the next buffer
cwire_tap1 tap1 vss 1f $ about 5 um to its flop and the next buffer
cwire_tap2 tap2 vss 1f $ about 5 um to its flop and the next buffer
cwire_tap3 tap3 vss 1f $ about 5 um to its flop and the next buffer
cwire_tap4 tap4 vss 1f $ about 5 um to its flop and the next buffer
cwire_tap5 tap5 vss 1f $ about 5 um to its flop and the next buffer
cwire_tap6 tap6 vss 1f $ about 5 um to its flop and the next buffer
cwire_tap7 tap7 vss 1f $ about 5 um to its flop and the next buffer
cwire_toggle_next toggle_next vss 1f $ about 5 um of local feedback
cwire_dummy_next dummy_next vss 1f $ about 5 um of local feedback
cwire_b_n b_n vss 1f $ about 5 um to the toggle's clock gates
cwire_b_p b_p vss 1f $ about 5 um to the toggle's clock gates
cwire_a_n a_n vss 1f $ about 5 um to the copy's clock gates
cwire_a_p a_p vss 1f $ about 5 um to the copy's clock gates

.ends zebrel_tdc
