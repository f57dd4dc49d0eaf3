* Zebrel behavioural stand-ins

* The settling run replaces the oscillator, its output buffer, the divider and the retime by
* these, fitted at the corner. They are placed ahead of the cell netlist, because ngspice keeps the
* first definition of a subcircuit. The ring node and the divider output pass from one stand-in to
* the next as digital nodes, which cost the solver no time points. The tree, which the output
* buffer drives into the 200 fF load, carries the gate load of the transistor cells that read it,
* since a bridge input has none. Each output that transistor blocks read leaves through a kit
* buffer of about the cell's own output strength, so those blocks see real edges from a real source
* impedance.

.param standin_f0=320e6 standin_coarse_step=12e6 standin_fine_step=0.4e6
* The loop bench sets the division and the high phase of the divider's output for its N.
.param standin_divide=12 standin_high=6
* Buffer and retime flop delays, which the loop bench sets net of what the bridges and the retime's
* clock inverter add. The retime's output buffer adds its own delay on top, which only moves the
* reference placement.
.param standin_buffer_delay=80p standin_retime_delay=60p
* Edge time of the tree. An input bridge sees an edge only at a time point of the analog solver,
* so the divider and the retime can read the tree late by up to this edge time. The loop bench
* shortens it to keep that error near 1 ps.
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
aosc tune out oscillator
.model oscillator d_osc(cntl_array=[0 2000] freq_array=[{standin_f0} {standin_f0 + 2000e6}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.ends zebrel_dco

* Output buffer
.subckt zebrel_outbuf vdd vss in out
abuf in out_d buffer
aout [out_d] [out] to_clock
.model buffer d_buffer(rise_delay={standin_buffer_delay} fall_delay={standin_buffer_delay})
.ends zebrel_outbuf

* Feedback divider and halving stage
.subckt zebrel_divider vdd vss fin p0 p1 p2 out half
* Gate load of the transistor cell
cin fin vss 3f
ain [fin] [fin_d] to_digital
adiv fin_d out divider
* A short delay, so that the output settles well before the next falling edge, where the retime samples it
.model divider d_fdiv(div_factor={standin_divide} high_cycles={standin_high} rise_delay=100p fall_delay=100p)
ahalf out half_d halver
.model halver d_fdiv(div_factor=2 high_cycles=1)
aout [half_d] [half_in] to_analog
* Drive the band-counter clock as the halving stage does (0.64 um nfet against buf_1's 0.52 um)
xhalf half_in vss vss vdd vdd half sky130_fd_sc_hd__buf_1
.ends zebrel_divider

* Retime flop, sampling on the falling edge of the tree clock
.subckt zebrel_retime vdd vss d clk q
* Gate load of the transistor cell
cclk clk vss 2f
ain [clk] [clk_d] to_digital
ainvert clk_d clkb_d inverter
.model inverter d_inverter(rise_delay=20p fall_delay=20p)
aflop d clkb_d zero zero q_d qb_d flop
.model flop d_dff(clk_delay={standin_retime_delay} set_delay=60p reset_delay=60p)
azero zero pulldown
.model pulldown d_pulldown
aout [q_d] [q_in] to_analog
* Drive clk_fb as the cell's output stage does (2.52 um nfet against buf_4's 2.6 um)
xdrive q_in vss vss vdd vdd q sky130_fd_sc_hd__buf_4
.ends zebrel_retime

* Bridges at the supply
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.model to_clock dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={standin_edge} t_fall={standin_edge})
