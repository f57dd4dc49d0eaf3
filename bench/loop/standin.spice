* Zebrel behavioural stand-ins

* These replace leaf or parent cells in the stand-in loop only. They are placed ahead of the
* cell netlist, because ngspice keeps the first definition of a subcircuit. Each input carries
* about the gate load of its transistor cell, since a bridge input has none.

.param standin_f0=320e6 standin_coarse_step=12e6 standin_fine_step=0.4e6
* The loop bench sets the division and the high phase of the divider's output for its N.
.param standin_divide=12 standin_high=6
* Buffer and retime flop delays, which the loop bench sets net of what the bridges and the retime's
* clock inverter add.
.param standin_buffer_delay=80p standin_retime_delay=60p
* Receiver and mux delays, which the loop bench sets net of their bridges
.param standin_receiver_delay=150p standin_mux_delay=70p
* Detector. The taps give |t_b - t_a| at which the count reaches K, where b is later (plus) and
* where b is earlier (minus). The arbiter delays a and b by their own amounts before it compares
* them, so that their difference is its switching point. The outputs and the toggle follow the
* edge that clocks them by the valid delay.
.param standin_plus1=50p standin_plus2=100p standin_plus3=150p standin_plus4=200p
.param standin_plus5=250p standin_plus6=300p standin_plus7=350p standin_plus8=400p
.param standin_minus1=50p standin_minus2=100p standin_minus3=150p standin_minus4=200p
.param standin_minus5=250p standin_minus6=300p standin_minus7=350p standin_minus8=400p
.param standin_arbiter_a=10p standin_arbiter_b=10p standin_valid=80p
* Edge time of the clock nets that stand-ins drive. An input bridge sees an edge only at a time
* point of the analog solver, so a stand-in that reads another's edge can be late by up to the
* edge time. When only stand-ins read these nets, the loop bench shortens the edge to keep that
* error near 1 ps.
.param standin_edge=40p

* Oscillator
.subckt zebrel_dco vdd vss en cen0 cen1 cen2 cen3 cen4 cen5 cen6 cen7 cen8 cen9 cen10 cen11 cen12
+ cen13 cen14 cen15 cen16 cen17 cen18 cen19 cen20 cen21 cen22 cen23 cen24 cen25 cen26 cen27 cen28
+ cen29 cen30 cen31 cen32 cen33 cen34 cen35 cen36 cen37 cen38 cen39 cen40 cen41 cen42 cen43 cen44
+ cen45 cen46 cen47 cen48 cen49 cen50 cen51 cen52 cen53 cen54 cen55 cen56 cen57 cen58 cen59 cen60
+ cen61 cen62 cenb0 cenb1 cenb2 cenb3 cenb4 cenb5 cenb6 cenb7 cenb8 cenb9 cenb10 cenb11 cenb12
+ cenb13 cenb14 cenb15 cenb16 cenb17 cenb18 cenb19 cenb20 cenb21 cenb22 cenb23 cenb24 cenb25 cenb26
+ cenb27 cenb28 cenb29 cenb30 cenb31 cenb32 cenb33 cenb34 cenb35 cenb36 cenb37 cenb38 cenb39 cenb40
+ cenb41 cenb42 cenb43 cenb44 cenb45 cenb46 cenb47 cenb48 cenb49 cenb50 cenb51 cenb52 cenb53 cenb54
+ cenb55 cenb56 cenb57 cenb58 cenb59 cenb60 cenb61 cenb62 fen0 fen1 fen2 fen3 fen4 fen5 fen6 fen7
+ fen8 fen9 fen10 fen11 fen12 fen13 fen14 fen15 fen16 fen17 fen18 fen19 fen20 fen21 fen22 fen23
+ fen24 fen25 fen26 fen27 fen28 fen29 fen30 fen31 fen32 fen33 fen34 fen35 fen36 fen37 fen38 fen39
+ fen40 fen41 fen42 fen43 fen44 fen45 fen46 fen47 fen48 fen49 fen50 fen51 fen52 fen53 fen54 fen55
+ fen56 fen57 fen58 fen59 fen60 fen61 fen62 fenb0 fenb1 fenb2 fenb3 fenb4 fenb5 fenb6 fenb7 fenb8
+ fenb9 fenb10 fenb11 fenb12 fenb13 fenb14 fenb15 fenb16 fenb17 fenb18 fenb19 fenb20 fenb21 fenb22
+ fenb23 fenb24 fenb25 fenb26 fenb27 fenb28 fenb29 fenb30 fenb31 fenb32 fenb33 fenb34 fenb35 fenb36
+ fenb37 fenb38 fenb39 fenb40 fenb41 fenb42 fenb43 fenb44 fenb45 fenb46 fenb47 fenb48 fenb49 fenb50
+ fenb51 fenb52 fenb53 fenb54 fenb55 fenb56 fenb57 fenb58 fenb59 fenb60 fenb61 fenb62 out
* Sum the enabled units as a tuning word in MHz above the all-off frequency. The enables are read
* against the nominal supply, because the drop on the core's supply would otherwise tune the oscillator.
btune tune 0 v =
+ (standin_coarse_step*(v(cen0)+v(cen1)+v(cen2)+v(cen3)+v(cen4)+v(cen5)+v(cen6)+v(cen7)+v(cen8)+v(cen9)+v(cen10)+v(cen11)+v(cen12)+v(cen13)+v(cen14)+v(cen15)+v(cen16)+v(cen17)+v(cen18)+v(cen19)+v(cen20)+v(cen21)+v(cen22)+v(cen23)+v(cen24)+v(cen25)+v(cen26)+v(cen27)+v(cen28)+v(cen29)+v(cen30)+v(cen31)+v(cen32)+v(cen33)+v(cen34)+v(cen35)+v(cen36)+v(cen37)+v(cen38)+v(cen39)+v(cen40)+v(cen41)+v(cen42)+v(cen43)+v(cen44)+v(cen45)+v(cen46)+v(cen47)+v(cen48)+v(cen49)+v(cen50)+v(cen51)+v(cen52)+v(cen53)+v(cen54)+v(cen55)+v(cen56)+v(cen57)+v(cen58)+v(cen59)+v(cen60)+v(cen61)+v(cen62))
+ +
+ standin_fine_step*(v(fen0)+v(fen1)+v(fen2)+v(fen3)+v(fen4)+v(fen5)+v(fen6)+v(fen7)+v(fen8)+v(fen9)+v(fen10)+v(fen11)+v(fen12)+v(fen13)+v(fen14)+v(fen15)+v(fen16)+v(fen17)+v(fen18)+v(fen19)+v(fen20)+v(fen21)+v(fen22)+v(fen23)+v(fen24)+v(fen25)+v(fen26)+v(fen27)+v(fen28)+v(fen29)+v(fen30)+v(fen31)+v(fen32)+v(fen33)+v(fen34)+v(fen35)+v(fen36)+v(fen37)+v(fen38)+v(fen39)+v(fen40)+v(fen41)+v(fen42)+v(fen43)+v(fen44)+v(fen45)+v(fen46)+v(fen47)+v(fen48)+v(fen49)+v(fen50)+v(fen51)+v(fen52)+v(fen53)+v(fen54)+v(fen55)+v(fen56)+v(fen57)+v(fen58)+v(fen59)+v(fen60)+v(fen61)+v(fen62)))/{vdd}/1e6
aosc tune out_d oscillator
.model oscillator d_osc(cntl_array=[0 2000] freq_array=[{standin_f0} {standin_f0 + 2000e6}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
aout [out_d] [out] to_clock
.ends zebrel_dco

* Output buffer
.subckt zebrel_outbuf vdd vss in out
* Gate load of the transistor cell
cin in vss 5f
ain [in] [in_d] to_digital
abuf in_d out_d buffer
aout [out_d] [out] to_clock
.model buffer d_buffer(rise_delay={standin_buffer_delay} fall_delay={standin_buffer_delay})
.ends zebrel_outbuf

* Feedback divider and halving stage
.subckt zebrel_divider vdd vss fin p0 p1 p2 out half
* Gate load of the transistor cell
cin fin vss 3f
ain [fin] [fin_d] to_digital
adiv fin_d out_d divider
* A short delay, so that the output settles well before the next falling edge, where the retime samples it
.model divider d_fdiv(div_factor={standin_divide} high_cycles={standin_high} rise_delay=100p fall_delay=100p)
ahalf out_d half_d halver
.model halver d_fdiv(div_factor=2 high_cycles=1)
aout [out_d half_d] [out half] to_analog
.ends zebrel_divider

* Retime flop, sampling on the falling edge of the tree clock
.subckt zebrel_retime vdd vss d clk q
* Gate load of the transistor cell
cd d vss 2f
cclk clk vss 2f
ain [d clk] [d_d clk_d] to_digital
ainvert clk_d clkb_d inverter
.model inverter d_inverter(rise_delay=20p fall_delay=20p)
aflop d_d clkb_d zero zero q_d qb_d flop
.model flop d_dff(clk_delay={standin_retime_delay} set_delay=60p reset_delay=60p)
azero zero pulldown
.model pulldown d_pulldown
aout [q_d] [q] to_clock
.ends zebrel_retime

* Reference receiver
.subckt zebrel_schmitt vdd vss in out
* Gate load of the transistor cell
cin in vss 2f
ain [in] [in_d] to_digital
abuf in_d out_d buffer
.model buffer d_buffer(rise_delay={standin_receiver_delay} fall_delay={standin_receiver_delay})
aout [out_d] [out] to_clock
.ends zebrel_schmitt

* Channel input mux
.subckt zebrel_mux vdd vss in0 in1 sel out
* Gate load of the transistor cell
cin0 in0 vss 2f
cin1 in1 vss 2f
ain [in0 in1 sel] [in0_d in1_d sel_d] to_digital
asel [in0_d in1_d sel_d] out_d select
.model select d_lut(rise_delay={standin_mux_delay} fall_delay={standin_mux_delay} table_values="01010011")
aout [out_d] [out] to_clock
.ends zebrel_mux

* Detector channel
.subckt zebrel_detector vdd vss a b bb t0 t1 t2 t3 t4 t5 t6 t7 toggle
* Gate load of the transistor cell
ca a vss 10f
cb b vss 10f
ain [a b] [a_d b_d] to_digital

* Compare a and b at the arbiter's switching point, bb low when a leads
aarbiter_a a_d arbiter_a arbiter_a_delay
aarbiter_b b_d arbiter_b arbiter_b_delay
.model arbiter_a_delay d_buffer(rise_delay={standin_arbiter_a} fall_delay={standin_arbiter_a})
.model arbiter_b_delay d_buffer(rise_delay={standin_arbiter_b} fall_delay={standin_arbiter_b})
asign arbiter_a arbiter_b zero zero a_first bb_d flop

* Delay a by each plus threshold and sample it at b
aplus1 a_d plus1 plus1_delay
aplus2 a_d plus2 plus2_delay
aplus3 a_d plus3 plus3_delay
aplus4 a_d plus4 plus4_delay
aplus5 a_d plus5 plus5_delay
aplus6 a_d plus6 plus6_delay
aplus7 a_d plus7 plus7_delay
aplus8 a_d plus8 plus8_delay
.model plus1_delay d_buffer(rise_delay={standin_plus1} fall_delay={standin_plus1})
.model plus2_delay d_buffer(rise_delay={standin_plus2} fall_delay={standin_plus2})
.model plus3_delay d_buffer(rise_delay={standin_plus3} fall_delay={standin_plus3})
.model plus4_delay d_buffer(rise_delay={standin_plus4} fall_delay={standin_plus4})
.model plus5_delay d_buffer(rise_delay={standin_plus5} fall_delay={standin_plus5})
.model plus6_delay d_buffer(rise_delay={standin_plus6} fall_delay={standin_plus6})
.model plus7_delay d_buffer(rise_delay={standin_plus7} fall_delay={standin_plus7})
.model plus8_delay d_buffer(rise_delay={standin_plus8} fall_delay={standin_plus8})
asample_plus1 plus1 b_d zero zero late1 late1b flop
asample_plus2 plus2 b_d zero zero late2 late2b flop
asample_plus3 plus3 b_d zero zero late3 late3b flop
asample_plus4 plus4 b_d zero zero late4 late4b flop
asample_plus5 plus5 b_d zero zero late5 late5b flop
asample_plus6 plus6 b_d zero zero late6 late6b flop
asample_plus7 plus7 b_d zero zero late7 late7b flop
asample_plus8 plus8 b_d zero zero late8 late8b flop

* Delay b by each minus threshold and sample it at a
aminus1 b_d minus1 minus1_delay
aminus2 b_d minus2 minus2_delay
aminus3 b_d minus3 minus3_delay
aminus4 b_d minus4 minus4_delay
aminus5 b_d minus5 minus5_delay
aminus6 b_d minus6 minus6_delay
aminus7 b_d minus7 minus7_delay
aminus8 b_d minus8 minus8_delay
.model minus1_delay d_buffer(rise_delay={standin_minus1} fall_delay={standin_minus1})
.model minus2_delay d_buffer(rise_delay={standin_minus2} fall_delay={standin_minus2})
.model minus3_delay d_buffer(rise_delay={standin_minus3} fall_delay={standin_minus3})
.model minus4_delay d_buffer(rise_delay={standin_minus4} fall_delay={standin_minus4})
.model minus5_delay d_buffer(rise_delay={standin_minus5} fall_delay={standin_minus5})
.model minus6_delay d_buffer(rise_delay={standin_minus6} fall_delay={standin_minus6})
.model minus7_delay d_buffer(rise_delay={standin_minus7} fall_delay={standin_minus7})
.model minus8_delay d_buffer(rise_delay={standin_minus8} fall_delay={standin_minus8})
asample_minus1 minus1 a_d zero zero early1 early1b flop
asample_minus2 minus2 a_d zero zero early2 early2b flop
asample_minus3 minus3 a_d zero zero early3 early3b flop
asample_minus4 minus4 a_d zero zero early4 early4b flop
asample_minus5 minus5 a_d zero zero early5 early5b flop
asample_minus6 minus6 a_d zero zero early6 early6b flop
asample_minus7 minus7 a_d zero zero early7 early7b flop
asample_minus8 minus8 a_d zero zero early8 early8b flop
.model flop d_dff(clk_delay={standin_valid} set_delay=60p reset_delay=60p)

* Count the taps of the side that lagged
acount0 [late1 early1] s0 either
acount1 [late2 early2] s1 either
acount2 [late3 early3] s2 either
acount3 [late4 early4] s3 either
acount4 [late5 early5] s4 either
acount5 [late6 early6] s5 either
acount6 [late7 early7] s6 either
acount7 [late8 early8] s7 either
.model either d_or(rise_delay=1p fall_delay=1p)

* Flip the toggle at every rising edge of b
atoggle one b_d zero zero toggle_d toggleb_d toggler
.model toggler d_tff(clk_delay={standin_valid} set_delay=60p reset_delay=60p)
azero zero pulldown
.model pulldown d_pulldown
aone one pullup
.model pullup d_pullup
aout [bb_d s0 s1 s2 s3 s4 s5 s6 s7 toggle_d] [bb t0 t1 t2 t3 t4 t5 t6 t7 toggle] to_analog
.ends zebrel_detector

* Decoupling
.subckt zebrel_decap vdd vss
cdecap vdd vss 50p
.ends zebrel_decap

* Bridges at the supply
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.model to_clock dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={standin_edge} t_fall={standin_edge})
