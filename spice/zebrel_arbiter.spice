* Zebrel bang-bang arbiter

.subckt zebrel_arbiter vdd vss a b bb

* Junctions are 0.29 um long: as = ad = 0.29 w um^2, ps = pd = 2 (w + 0.29) um.
* The a and b halves are mirror images, device for device, so their delays match.

* Buffer input a
* Buffer and latch devices are twice the width that speed needs, because their
* threshold mismatch sets the input offset. Minimum devices gave 6 ps rms.
* first stage, twice minimum, a light load on the mux
xbuf_a1p a_n a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xbuf_a1n a_n a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
* twice the first stage, it drives the latch and the strobe gate
xbuf_a2p a_buf a_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.3 pd=7.3
xbuf_a2n a_buf a_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94

* Buffer input b
xbuf_b1p b_n b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xbuf_b1n b_n b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xbuf_b2p b_buf b_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.3 pd=7.3
xbuf_b2n b_buf b_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94

* Cross-couple two NAND gates
* The first rising input pulls its own latch node low.
* small pull-ups, the latch resolves through its nfets
xlatch_ap1 latch_a a_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xlatch_ap2 latch_a latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
* wide coupled nfets for a short regeneration time constant and low mismatch
xlatch_an2 latch_a latch_b latch_a_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatch_an1 latch_a_mid a_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatch_bp1 latch_b b_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xlatch_bp2 latch_b latch_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xlatch_bn2 latch_b latch_a latch_b_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatch_bn1 latch_b_mid b_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Filter metastable states
* A grant rises only when its latch node sits a pfet threshold below the other.
* minimum, the filter only drives the hold flop input
xfilter_ap grant_a latch_a latch_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfilter_an grant_a latch_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xfilter_bp grant_b latch_b latch_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfilter_bn grant_b latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* Detect the later edge
* Two stacks with the inputs swapped give a and b the same load and delay.
xboth_pa both_n a_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xboth_pb both_n b_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
* minimum stacks, the strobe is not timing critical
xboth_n1a both_n a_buf both_mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xboth_n1b both_mid1 b_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xboth_n2b both_n b_buf both_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xboth_n2a both_mid2 a_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* Delay the strobe
* Long channels give about 0.4 ns a stage, so the latch has 1.5 ns to resolve.
xdelay1_p delay1 both_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.244 ad=0.244 ps=2.26 pd=2.26
xdelay1_n delay1 both_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdelay2_p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.244 ad=0.244 ps=2.26 pd=2.26
xdelay2_n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdelay3_p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.244 ad=0.244 ps=2.26 pd=2.26
xdelay3_n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
* Drive the hold flop clocks
* minimum length, sharpens the slow delayed edge
xstrobe_n_p strobe_n delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xstrobe_n_n strobe_n delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xstrobe_p strobe strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xstrobe_n strobe strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* Hold the decision, master latch
* All flop devices are minimum, the flop drives only its own feedback and output stage.
xmaster_tn grant_b strobe_n master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_tp grant_b strobe master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_ip master_n master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xmaster_in master_n master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_fp1 master_fp master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_fp2 master strobe_n master_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_fn2 master strobe master_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_fn1 master_fn master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* Hold the decision, slave latch
xslave_tn master_n strobe slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_tp master_n strobe_n slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_ip slave_n slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xslave_in slave_n slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_fp1 slave_fp slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_fp2 slave strobe slave_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_fn2 slave strobe_n slave_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_fn1 slave_fn slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* Drive bb
* twice minimum for the capture flop and about 50 um of wire
xout_p bb slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xout_n bb slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* Mirror the hold flop input on grant_a
* A copy of the master's input gate and inverter keeps both grants equally loaded.
xmirror_tn grant_a strobe_n mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmirror_tp grant_a strobe mirror vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmirror_ip mirror_n mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xmirror_in mirror_n mirror vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* Estimate wire loads
* Each buffered input runs about 15 um to its latch and the strobe gate. The other nets are
* local, and every a-side net has its b-side twin, so the loads add no offset.
cwire_a_buf a_buf vss 3f
cwire_b_buf b_buf vss 3f
cwire_latch_a latch_a vss 1f
cwire_latch_b latch_b vss 1f
cwire_grant_a grant_a vss 1f
cwire_grant_b grant_b vss 1f
cwire_strobe strobe vss 1f
cwire_strobe_n strobe_n vss 1f

.ends zebrel_arbiter
