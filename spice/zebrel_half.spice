* Zebrel halving stage

* Junctions of every device: ad = as = 0.29 w um^2 and pd = ps = 2 (w + 0.29) um.
.subckt zebrel_half vdd vss in out

* Toggle flop, state = not state on the rising edge
xt1 xt in ta vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock switch next to the latch node
xt2 ta state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the clock switch
xt3 xt state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xt4 yt in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock runs below 100 MHz
xt5 yt xt tb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, beats the keeper
xt6 tb in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, beats the keeper
xt7 state yt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the keeper
xt8 state in tc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock switch next to the output, beats the keeper
xt9 tc yt vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, beats the keeper

* Keep the dynamic nodes through long clock phases
* The input clock phases last up to 36 ns, and the off devices' leakage at fast and hot
* otherwise flips the stage twice in one period. The keepers on yt and xt return through
* clock nfets, so they hold only while the latch is closed and draw nothing while it is open.
xk1 yt state vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds yt high while the clock is high
xk2 yt state tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakest, loses the race to the state at the edge
xk3 xt yt tk vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakest, loses the race to yt at the edge
xk6 tk in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ own clock switch, no path while the latch is open
xk4 state out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the state while the clock is low
xk5 state out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the state while the clock is low

* Output buffer
xo1 out state vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 10 fF counter clock
xo2 out state vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 10 fF counter clock

* Estimate wire loads
cwire_state state vss 1f
.ends zebrel_half
