* Zebrel detector input mux

.subckt zebrel_mux vdd vss in0 in1 sel out

* Junctions are 0.29 um long: as = ad = 0.29 w um^2, ps = pd = 2 (w + 0.29) um.

* Invert the select
xsel_p sel_n sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the select is static
xsel_n sel_n sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the select is static

* Gate in1 with sel
* clock on the top nfet, next to the output, for the shorter delay
* The gate node falls in about 61 ps and rises in about 100 ps at tt from 100 ps input edges.
xgate1_pc gate1 in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, against the pull-down of the stacked pair
xgate1_ps gate1 sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as the input pfet, so gate1 and gate0 carry one load
xgate1_nc gate1 in1 gate1_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the series pair pulls down like one minimum nfet
xgate1_ns gate1_mid sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as the input nfet, the pair's other half

* Gate in0 with sel_n
* same sizes as the in1 side, so either input sees one delay
xgate0_pc gate0 in0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, against the pull-down of the stacked pair
xgate0_ps gate0 sel_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as the input pfet, so gate1 and gate0 carry one load
xgate0_nc gate0 in0 gate0_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice minimum, the series pair pulls down like one minimum nfet
xgate0_ns gate0_mid sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as the input nfet, the pair's other half

* Merge both paths
* Into the detector the output rises in about 135 ps and falls in about 78 ps at tt.
xout_p1 out gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ four times minimum, a detector input and 20 um of wire
xout_p0 out gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ four times minimum, a detector input and 20 um of wire
xout_n1 out gate1 out_mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as the pfets, so the pair pulls down faster than one pfet pulls up
xout_n0 out_mid gate0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as the pfets, so the pair pulls down faster than one pfet pulls up

* Estimate wire loads
cwire_out out vss 4f $ about 20 um to the detector
cwire_gate1 gate1 vss 0.5f $ local, the same on both legs
cwire_gate0 gate0 vss 0.5f $ local, the same on both legs

.ends zebrel_mux
