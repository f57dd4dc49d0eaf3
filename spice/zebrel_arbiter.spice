* Zebrel bang-bang arbiter

.subckt zebrel_arbiter vdd vss a b bb

* Junctions are 0.29 um long: as = ad = 0.29 w um^2, ps = pd = 2 (w + 0.29) um.
* The a and b halves are mirror images, device for device, so their delays match. The layout
* (layout/zebrel_arbiter.py) carries the wires, so this netlist has no estimated wire loads.
* Buffer and latch devices are twice the width that speed needs, because their threshold
* mismatch sets the input offset. Minimum devices gave 6 ps rms.

* Buffer input a
xbuf_a1p a_n a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ twice the speed size, a light load on the mux
xbuf_a1n a_n a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ half the pfet, a centred threshold
xbuf_a2p a_buf a_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.3 pd=7.3 $ twice the first stage, drives the latch, the strobe gate and their wire
xbuf_a2n a_buf a_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ half the pfet, a centred threshold

* Buffer input b
xbuf_b1p b_n b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xbuf_a1p
xbuf_b1n b_n b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xbuf_a1n
xbuf_b2p b_buf b_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.3 pd=7.3 $ as xbuf_a2p
xbuf_b2n b_buf b_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xbuf_a2n

* Cross-couple two NAND gates
* The first rising input pulls its own latch node low. Each nfet stack is two 1 um fingers with
* their own middle nodes, as drawn in the interdigitated array.
xlatch_ap1 latch_a a_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ small pull-up, the latch resolves through its nfets
xlatch_ap2 latch_a latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xlatch_ap1, restores the high side
xlatch_an2_1 latch_a latch_b latch_a_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half of 2 um, a short regeneration time and low mismatch
xlatch_an1_1 latch_a_mid1 a_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as wide as the coupled nfet above it
xlatch_an2_2 latch_a latch_b latch_a_mid2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ second finger of xlatch_an2_1
xlatch_an1_2 latch_a_mid2 a_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ second finger of xlatch_an1_1
xlatch_bp1 latch_b b_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xlatch_ap1
xlatch_bp2 latch_b latch_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xlatch_ap2
xlatch_bn2_1 latch_b latch_a latch_b_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xlatch_an2_1
xlatch_bn1_1 latch_b_mid1 b_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xlatch_an1_1
xlatch_bn2_2 latch_b latch_a latch_b_mid2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xlatch_an2_2
xlatch_bn1_2 latch_b_mid2 b_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xlatch_an1_2

* Filter metastable states
* A grant rises only when its latch node sits a pfet threshold below the other.
xfilter_ap grant_a latch_a latch_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, it drives the hold flop input from a latch node
xfilter_an grant_a latch_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the grant only has to fall before the next comparison
xfilter_bp grant_b latch_b latch_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xfilter_ap
xfilter_bn grant_b latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xfilter_an

* Detect the later edge
* Two stacks with the inputs swapped give a and b the same load and delay.
xboth_pa both_n a_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the same load as xboth_pb
xboth_pb both_n b_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xboth_pa
xboth_n1a both_n a_buf both_mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the strobe is not timing critical
xboth_n1b both_mid1 b_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, as xboth_n1a
xboth_n2b both_n b_buf both_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, as xboth_n1a
xboth_n2a both_mid2 a_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, as xboth_n1a

* Delay the strobe
* Long channels give 0.3 to 0.4 ns a stage with the drawn wires, so the latch has about 1.5 ns to
* resolve at tt. The schematic alone, without the wires, strobes earlier.
xdelay1_p delay1 both_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 0.7 um long for the stage delay
xdelay1_n delay1 both_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 0.7 um long for the stage delay
xdelay2_p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xdelay1_p
xdelay2_n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xdelay1_n
xdelay3_p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xdelay1_p
xdelay3_n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xdelay1_n

* Drive the hold flop clocks
xstrobe_n_p strobe_n delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ four times minimum for both flops and 20 um of wire
xstrobe_n_n strobe_n delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ half the pfet
xstrobe_p strobe strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xstrobe_n_p
xstrobe_n strobe strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ half the pfet

* Hold the decision, master latch
xmaster_tn grant_b strobe_n master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the flop drives only its own stages
xmaster_tp grant_b strobe master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, as xmaster_tn
xmaster_ip master_n master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice the nfet, a centred threshold
xmaster_in master_n master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xmaster_fp1 master_fp master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the feedback only holds a level
xmaster_fp2 master strobe_n master_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, as xmaster_fp1
xmaster_fn2 master strobe master_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, as xmaster_fp1
xmaster_fn1 master_fn master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, as xmaster_fp1

* Hold the decision, slave latch
xslave_tn master_n strobe slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, as xmaster_tn
xslave_tp master_n strobe_n slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, as xmaster_tn
xslave_ip slave_n slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xmaster_ip
xslave_in slave_n slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xslave_fp1 slave_fp slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, as xmaster_fp1
xslave_fp2 slave strobe slave_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, as xmaster_fp1
xslave_fn2 slave strobe_n slave_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, as xmaster_fp1
xslave_fn1 slave_fn slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, as xmaster_fp1

* Drive bb
xout_p bb slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ twice minimum, for the capture flop and about 50 um of wire
xout_n bb slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ half the pfet

* Copy the hold flop on grant_a
* A whole copy, down to its unloaded output stage, gives grant_a the gates, junctions and wire
* of grant_b, and lets the layout mirror the flop.
xmirror_master_tn grant_a strobe_n mirror_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xmaster_tn
xmirror_master_tp grant_a strobe mirror_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xmaster_tp
xmirror_master_ip mirror_master_n mirror_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xmaster_ip
xmirror_master_in mirror_master_n mirror_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xmaster_in
xmirror_master_fp1 mirror_master_fp mirror_master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xmaster_fp1
xmirror_master_fp2 mirror_master strobe_n mirror_master_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xmaster_fp2
xmirror_master_fn2 mirror_master strobe mirror_master_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xmaster_fn2
xmirror_master_fn1 mirror_master_fn mirror_master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xmaster_fn1
xmirror_slave_tn mirror_master_n strobe mirror_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xslave_tn
xmirror_slave_tp mirror_master_n strobe_n mirror_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xslave_tp
xmirror_slave_ip mirror_slave_n mirror_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xslave_ip
xmirror_slave_in mirror_slave_n mirror_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xslave_in
xmirror_slave_fp1 mirror_slave_fp mirror_slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xslave_fp1
xmirror_slave_fp2 mirror_slave strobe mirror_slave_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xslave_fp2
xmirror_slave_fn2 mirror_slave strobe_n mirror_slave_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xslave_fn2
xmirror_slave_fn1 mirror_slave_fn mirror_slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xslave_fn1
xmirror_out_p mirror_bb mirror_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xout_p
xmirror_out_n mirror_bb mirror_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xout_n

.ends zebrel_arbiter
