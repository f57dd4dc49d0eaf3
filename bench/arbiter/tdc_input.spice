* Zebrel TDC input load

.subckt zebrel_tdc_input vdd vss a b

* This is the TDC's input load. It holds the gates of zebrel_tdc that a and b drive and the gates
* that those drive in turn, with the TDC's sizes and wire estimates, so the arbiter bench runs
* without the delay line and its sampling flops.

* Start gate and inverter
xstart_p1a start_mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xstart_p1b start_n b start_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xstart_p2b start_mid2 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xstart_p2a start_n a start_mid2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xstart_na start_n a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xstart_nb start_n b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xstart_ip start start_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86 $ as in the TDC
xstart_in start start_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC

* Stop gate and inverter
xstop_pa stop_n a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xstop_pb stop_n b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xstop_n1a stop_n a stop_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xstop_n1b stop_mid1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xstop_n2b stop_n b stop_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xstop_n2a stop_mid2 a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xstop_p stop stop_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as in the TDC
xstop_n stop stop_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC

* Toggle clock buffer on b
xclock_b_n_p b_n b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xclock_b_n_n b_n b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xclock_b_p_p b_p b_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xclock_b_p_n b_p b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC

* Clock gates of the toggle flop
* Each keeps its gate and size, with its channel tied to its bulk in place of the flop's nodes.
xtoggle_mtn vss b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xtoggle_mtp vdd b_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xtoggle_mfp2 vdd b_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xtoggle_mfn2 vss b_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xtoggle_stn vss b_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xtoggle_stp vdd b_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xtoggle_sfp2 vdd b_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xtoggle_sfn2 vss b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC

* Copy of the clock buffer on a
xclock_a_n_p a_n a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xclock_a_n_n a_n a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xclock_a_p_p a_p a_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as in the TDC
xclock_a_p_n a_p a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC

* Clock gates of the copied flop
xdummy_mtn vss a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xdummy_mtp vdd a_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xdummy_mfp2 vdd a_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xdummy_mfn2 vss a_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xdummy_stn vss a_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xdummy_stp vdd a_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xdummy_sfp2 vdd a_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC
xdummy_sfn2 vss a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as in the TDC

* Estimate wire loads
cwire_start start vss 1f $ as in the TDC
cwire_stop stop vss 1f $ as in the TDC
cwire_b_n b_n vss 1f $ as in the TDC
cwire_b_p b_p vss 1f $ as in the TDC
cwire_a_n a_n vss 1f $ as in the TDC
cwire_a_p a_p vss 1f $ as in the TDC

.ends zebrel_tdc_input
