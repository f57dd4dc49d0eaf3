* Zebrel digitally controlled ring oscillator

* Junctions follow ad = as = 0.29 w and pd = ps = 2 (w + 0.29) on every device, with no shared diffusion.

* Coarse tuning unit
.subckt zebrel_dco_coarse in out en enb vdd vss foot
xpe up enb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the input width, so the stack loses little drive
xpi out in up vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short channel, all-on must reach 1.1 GHz
xni out in dn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 13 units a stage give three times the main drive
xne dn en foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the input width
.ends zebrel_dco_coarse

* Fine tuning unit
* Keep the enable channel near 2 um. A longer enabled channel is a charge reservoir at the input source and makes the unit stronger.
.subckt zebrel_dco_fine in out en enb vdd vss foot
xpe up enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 um limits the current with the least reservoir
xpi out in up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 0.3 um sets about 1/30 of a coarse unit
xni out in dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 0.3 um sets about 1/30 of a coarse unit
xne dn en foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 um limits the current with the least reservoir
.ends zebrel_dco_fine

.subckt zebrel_dco vdd vss en
+ cen0 cen1 cen2 cen3 cen4 cen5 cen6 cen7 cen8 cen9 cen10 cen11
+ cen12 cen13 cen14 cen15 cen16 cen17 cen18 cen19 cen20 cen21 cen22 cen23
+ cen24 cen25 cen26 cen27 cen28 cen29 cen30 cen31 cen32 cen33 cen34 cen35
+ cen36 cen37 cen38 cen39 cen40 cen41 cen42 cen43 cen44 cen45 cen46 cen47
+ cen48 cen49 cen50 cen51 cen52 cen53 cen54 cen55 cen56 cen57 cen58 cen59
+ cen60 cen61 cen62 cenb0 cenb1 cenb2 cenb3 cenb4 cenb5 cenb6 cenb7 cenb8
+ cenb9 cenb10 cenb11 cenb12 cenb13 cenb14 cenb15 cenb16 cenb17 cenb18 cenb19 cenb20
+ cenb21 cenb22 cenb23 cenb24 cenb25 cenb26 cenb27 cenb28 cenb29 cenb30 cenb31 cenb32
+ cenb33 cenb34 cenb35 cenb36 cenb37 cenb38 cenb39 cenb40 cenb41 cenb42 cenb43 cenb44
+ cenb45 cenb46 cenb47 cenb48 cenb49 cenb50 cenb51 cenb52 cenb53 cenb54 cenb55 cenb56
+ cenb57 cenb58 cenb59 cenb60 cenb61 cenb62 fen0 fen1 fen2 fen3 fen4 fen5
+ fen6 fen7 fen8 fen9 fen10 fen11 fen12 fen13 fen14 fen15 fen16 fen17
+ fen18 fen19 fen20 fen21 fen22 fen23 fen24 fen25 fen26 fen27 fen28 fen29
+ fen30 fen31 fen32 fen33 fen34 fen35 fen36 fen37 fen38 fen39 fen40 fen41
+ fen42 fen43 fen44 fen45 fen46 fen47 fen48 fen49 fen50 fen51 fen52 fen53
+ fen54 fen55 fen56 fen57 fen58 fen59 fen60 fen61 fen62 fenb0 fenb1 fenb2
+ fenb3 fenb4 fenb5 fenb6 fenb7 fenb8 fenb9 fenb10 fenb11 fenb12 fenb13 fenb14
+ fenb15 fenb16 fenb17 fenb18 fenb19 fenb20 fenb21 fenb22 fenb23 fenb24 fenb25 fenb26
+ fenb27 fenb28 fenb29 fenb30 fenb31 fenb32 fenb33 fenb34 fenb35 fenb36 fenb37 fenb38
+ fenb39 fenb40 fenb41 fenb42 fenb43 fenb44 fenb45 fenb46 fenb47 fenb48 fenb49 fenb50
+ fenb51 fenb52 fenb53 fenb54 fenb55 fenb56 fenb57 fenb58 fenb59 fenb60 fenb61 fenb62
+ out

* Hold the ring with en low
* Stage 0 and its units return through one shared footer, so en low stops every unit there and the pull-up holds n0 high at any code.
xpu n0 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only holds a static level
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, its drop stays small at full code

* Main inverters
xmp0 n0 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.6 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ long channel for low flicker, carries most of the node load
xmn0 n0 n4 foot vss sky130_fd_pr__nfet_01v8 w=18 l=0.6 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ half the pfet width gives a 49% duty
xmp1 n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.6 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ long channel for low flicker, carries most of the node load
xmn1 n1 n0 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.6 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ half the pfet width gives a 49% duty
xmp2 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.6 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ long channel for low flicker, carries most of the node load
xmn2 out n1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.6 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ half the pfet width gives a 49% duty
xmp3 n3 out vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.6 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ long channel for low flicker, carries most of the node load
xmn3 n3 out vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.6 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ half the pfet width gives a 49% duty
xmp4 n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.6 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ long channel for low flicker, carries most of the node load
xmn4 n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.6 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ half the pfet width gives a 49% duty

* Estimated wire loads
* Each stage node runs about 100 um past its 26 unit outputs and the next stage's 26 inputs.
cwire0 n0 vss 15f
cwire1 n1 vss 15f
cwire2 out vss 15f
cwire3 n3 vss 15f
cwire4 n4 vss 15f

* Coarse units, unit k in stage k mod 5
xc0 n4 n0 cen0 cenb0 vdd vss foot zebrel_dco_coarse
xc1 n0 n1 cen1 cenb1 vdd vss vss zebrel_dco_coarse
xc2 n1 out cen2 cenb2 vdd vss vss zebrel_dco_coarse
xc3 out n3 cen3 cenb3 vdd vss vss zebrel_dco_coarse
xc4 n3 n4 cen4 cenb4 vdd vss vss zebrel_dco_coarse
xc5 n4 n0 cen5 cenb5 vdd vss foot zebrel_dco_coarse
xc6 n0 n1 cen6 cenb6 vdd vss vss zebrel_dco_coarse
xc7 n1 out cen7 cenb7 vdd vss vss zebrel_dco_coarse
xc8 out n3 cen8 cenb8 vdd vss vss zebrel_dco_coarse
xc9 n3 n4 cen9 cenb9 vdd vss vss zebrel_dco_coarse
xc10 n4 n0 cen10 cenb10 vdd vss foot zebrel_dco_coarse
xc11 n0 n1 cen11 cenb11 vdd vss vss zebrel_dco_coarse
xc12 n1 out cen12 cenb12 vdd vss vss zebrel_dco_coarse
xc13 out n3 cen13 cenb13 vdd vss vss zebrel_dco_coarse
xc14 n3 n4 cen14 cenb14 vdd vss vss zebrel_dco_coarse
xc15 n4 n0 cen15 cenb15 vdd vss foot zebrel_dco_coarse
xc16 n0 n1 cen16 cenb16 vdd vss vss zebrel_dco_coarse
xc17 n1 out cen17 cenb17 vdd vss vss zebrel_dco_coarse
xc18 out n3 cen18 cenb18 vdd vss vss zebrel_dco_coarse
xc19 n3 n4 cen19 cenb19 vdd vss vss zebrel_dco_coarse
xc20 n4 n0 cen20 cenb20 vdd vss foot zebrel_dco_coarse
xc21 n0 n1 cen21 cenb21 vdd vss vss zebrel_dco_coarse
xc22 n1 out cen22 cenb22 vdd vss vss zebrel_dco_coarse
xc23 out n3 cen23 cenb23 vdd vss vss zebrel_dco_coarse
xc24 n3 n4 cen24 cenb24 vdd vss vss zebrel_dco_coarse
xc25 n4 n0 cen25 cenb25 vdd vss foot zebrel_dco_coarse
xc26 n0 n1 cen26 cenb26 vdd vss vss zebrel_dco_coarse
xc27 n1 out cen27 cenb27 vdd vss vss zebrel_dco_coarse
xc28 out n3 cen28 cenb28 vdd vss vss zebrel_dco_coarse
xc29 n3 n4 cen29 cenb29 vdd vss vss zebrel_dco_coarse
xc30 n4 n0 cen30 cenb30 vdd vss foot zebrel_dco_coarse
xc31 n0 n1 cen31 cenb31 vdd vss vss zebrel_dco_coarse
xc32 n1 out cen32 cenb32 vdd vss vss zebrel_dco_coarse
xc33 out n3 cen33 cenb33 vdd vss vss zebrel_dco_coarse
xc34 n3 n4 cen34 cenb34 vdd vss vss zebrel_dco_coarse
xc35 n4 n0 cen35 cenb35 vdd vss foot zebrel_dco_coarse
xc36 n0 n1 cen36 cenb36 vdd vss vss zebrel_dco_coarse
xc37 n1 out cen37 cenb37 vdd vss vss zebrel_dco_coarse
xc38 out n3 cen38 cenb38 vdd vss vss zebrel_dco_coarse
xc39 n3 n4 cen39 cenb39 vdd vss vss zebrel_dco_coarse
xc40 n4 n0 cen40 cenb40 vdd vss foot zebrel_dco_coarse
xc41 n0 n1 cen41 cenb41 vdd vss vss zebrel_dco_coarse
xc42 n1 out cen42 cenb42 vdd vss vss zebrel_dco_coarse
xc43 out n3 cen43 cenb43 vdd vss vss zebrel_dco_coarse
xc44 n3 n4 cen44 cenb44 vdd vss vss zebrel_dco_coarse
xc45 n4 n0 cen45 cenb45 vdd vss foot zebrel_dco_coarse
xc46 n0 n1 cen46 cenb46 vdd vss vss zebrel_dco_coarse
xc47 n1 out cen47 cenb47 vdd vss vss zebrel_dco_coarse
xc48 out n3 cen48 cenb48 vdd vss vss zebrel_dco_coarse
xc49 n3 n4 cen49 cenb49 vdd vss vss zebrel_dco_coarse
xc50 n4 n0 cen50 cenb50 vdd vss foot zebrel_dco_coarse
xc51 n0 n1 cen51 cenb51 vdd vss vss zebrel_dco_coarse
xc52 n1 out cen52 cenb52 vdd vss vss zebrel_dco_coarse
xc53 out n3 cen53 cenb53 vdd vss vss zebrel_dco_coarse
xc54 n3 n4 cen54 cenb54 vdd vss vss zebrel_dco_coarse
xc55 n4 n0 cen55 cenb55 vdd vss foot zebrel_dco_coarse
xc56 n0 n1 cen56 cenb56 vdd vss vss zebrel_dco_coarse
xc57 n1 out cen57 cenb57 vdd vss vss zebrel_dco_coarse
xc58 out n3 cen58 cenb58 vdd vss vss zebrel_dco_coarse
xc59 n3 n4 cen59 cenb59 vdd vss vss zebrel_dco_coarse
xc60 n4 n0 cen60 cenb60 vdd vss foot zebrel_dco_coarse
xc61 n0 n1 cen61 cenb61 vdd vss vss zebrel_dco_coarse
xc62 n1 out cen62 cenb62 vdd vss vss zebrel_dco_coarse

* Fine units, unit k in stage k mod 5
xf0 n4 n0 fen0 fenb0 vdd vss foot zebrel_dco_fine
xf1 n0 n1 fen1 fenb1 vdd vss vss zebrel_dco_fine
xf2 n1 out fen2 fenb2 vdd vss vss zebrel_dco_fine
xf3 out n3 fen3 fenb3 vdd vss vss zebrel_dco_fine
xf4 n3 n4 fen4 fenb4 vdd vss vss zebrel_dco_fine
xf5 n4 n0 fen5 fenb5 vdd vss foot zebrel_dco_fine
xf6 n0 n1 fen6 fenb6 vdd vss vss zebrel_dco_fine
xf7 n1 out fen7 fenb7 vdd vss vss zebrel_dco_fine
xf8 out n3 fen8 fenb8 vdd vss vss zebrel_dco_fine
xf9 n3 n4 fen9 fenb9 vdd vss vss zebrel_dco_fine
xf10 n4 n0 fen10 fenb10 vdd vss foot zebrel_dco_fine
xf11 n0 n1 fen11 fenb11 vdd vss vss zebrel_dco_fine
xf12 n1 out fen12 fenb12 vdd vss vss zebrel_dco_fine
xf13 out n3 fen13 fenb13 vdd vss vss zebrel_dco_fine
xf14 n3 n4 fen14 fenb14 vdd vss vss zebrel_dco_fine
xf15 n4 n0 fen15 fenb15 vdd vss foot zebrel_dco_fine
xf16 n0 n1 fen16 fenb16 vdd vss vss zebrel_dco_fine
xf17 n1 out fen17 fenb17 vdd vss vss zebrel_dco_fine
xf18 out n3 fen18 fenb18 vdd vss vss zebrel_dco_fine
xf19 n3 n4 fen19 fenb19 vdd vss vss zebrel_dco_fine
xf20 n4 n0 fen20 fenb20 vdd vss foot zebrel_dco_fine
xf21 n0 n1 fen21 fenb21 vdd vss vss zebrel_dco_fine
xf22 n1 out fen22 fenb22 vdd vss vss zebrel_dco_fine
xf23 out n3 fen23 fenb23 vdd vss vss zebrel_dco_fine
xf24 n3 n4 fen24 fenb24 vdd vss vss zebrel_dco_fine
xf25 n4 n0 fen25 fenb25 vdd vss foot zebrel_dco_fine
xf26 n0 n1 fen26 fenb26 vdd vss vss zebrel_dco_fine
xf27 n1 out fen27 fenb27 vdd vss vss zebrel_dco_fine
xf28 out n3 fen28 fenb28 vdd vss vss zebrel_dco_fine
xf29 n3 n4 fen29 fenb29 vdd vss vss zebrel_dco_fine
xf30 n4 n0 fen30 fenb30 vdd vss foot zebrel_dco_fine
xf31 n0 n1 fen31 fenb31 vdd vss vss zebrel_dco_fine
xf32 n1 out fen32 fenb32 vdd vss vss zebrel_dco_fine
xf33 out n3 fen33 fenb33 vdd vss vss zebrel_dco_fine
xf34 n3 n4 fen34 fenb34 vdd vss vss zebrel_dco_fine
xf35 n4 n0 fen35 fenb35 vdd vss foot zebrel_dco_fine
xf36 n0 n1 fen36 fenb36 vdd vss vss zebrel_dco_fine
xf37 n1 out fen37 fenb37 vdd vss vss zebrel_dco_fine
xf38 out n3 fen38 fenb38 vdd vss vss zebrel_dco_fine
xf39 n3 n4 fen39 fenb39 vdd vss vss zebrel_dco_fine
xf40 n4 n0 fen40 fenb40 vdd vss foot zebrel_dco_fine
xf41 n0 n1 fen41 fenb41 vdd vss vss zebrel_dco_fine
xf42 n1 out fen42 fenb42 vdd vss vss zebrel_dco_fine
xf43 out n3 fen43 fenb43 vdd vss vss zebrel_dco_fine
xf44 n3 n4 fen44 fenb44 vdd vss vss zebrel_dco_fine
xf45 n4 n0 fen45 fenb45 vdd vss foot zebrel_dco_fine
xf46 n0 n1 fen46 fenb46 vdd vss vss zebrel_dco_fine
xf47 n1 out fen47 fenb47 vdd vss vss zebrel_dco_fine
xf48 out n3 fen48 fenb48 vdd vss vss zebrel_dco_fine
xf49 n3 n4 fen49 fenb49 vdd vss vss zebrel_dco_fine
xf50 n4 n0 fen50 fenb50 vdd vss foot zebrel_dco_fine
xf51 n0 n1 fen51 fenb51 vdd vss vss zebrel_dco_fine
xf52 n1 out fen52 fenb52 vdd vss vss zebrel_dco_fine
xf53 out n3 fen53 fenb53 vdd vss vss zebrel_dco_fine
xf54 n3 n4 fen54 fenb54 vdd vss vss zebrel_dco_fine
xf55 n4 n0 fen55 fenb55 vdd vss foot zebrel_dco_fine
xf56 n0 n1 fen56 fenb56 vdd vss vss zebrel_dco_fine
xf57 n1 out fen57 fenb57 vdd vss vss zebrel_dco_fine
xf58 out n3 fen58 fenb58 vdd vss vss zebrel_dco_fine
xf59 n3 n4 fen59 fenb59 vdd vss vss zebrel_dco_fine
xf60 n4 n0 fen60 fenb60 vdd vss foot zebrel_dco_fine
xf61 n0 n1 fen61 fenb61 vdd vss vss zebrel_dco_fine
xf62 n1 out fen62 fenb62 vdd vss vss zebrel_dco_fine

.ends zebrel_dco
