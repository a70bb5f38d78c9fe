.subckt dcd_front a_p a_n b_p b_n ck en sel swap inp inn ckc vdd vss

* CONTROL
xenip en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ static controls, minimum gates
xenin en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselip sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselin sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswip swap_b swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswin swap_b swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SELECT GATES
xgap1 gap en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgap2 ga sel gap vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgan1 ga en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgan2 ga sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgaip ga_b ga vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgain ga_b ga vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgbp1 gbp en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgbp2 gb sel_b gbp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgbn1 gb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgbn2 gb sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgbip gb_b gb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgbin gb_b gb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SELECTOR
* One transmission gate a pair side, the same on every input, so each input carries the same load. The
* pfet is 4.2 times the nfet, so the gate's on-resistance is about the same (1.7 kohm) in the high and the
* low half of the square wave. With a pfet of twice the nfet the high half saw twice the resistance, which
* moved each side's average by about 25 mV, and the mismatch of r1 turned that into 1.2 ps of E in a
* mismatch sample. What is left ahead of the chopper does not change sign with the pattern, so the trim's
* second pattern removes it, and the gate is kept small for the load on main_p and main_n.
xsapn sp ga a_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ 4.2 fF on a selected input at 1 GHz, 1.4 fF on an open one (tt)
xsapp sp ga_b a_p vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xsann sn ga a_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsanp sn ga_b a_n vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xsbpn sp gb b_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsbpp sp gb_b b_p vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xsbnn sn gb b_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsbnp sn gb_b b_n vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* FIRST STAGE
* Three stages hold the 1 GHz ripple at the comparator under 0.5 mV at every corner, and settle a 50 ps
* step of E to 0.5 ps in 24 to 37 cycles of ck250. Two stages of the same ripple took half as long again
* (model of the ladder). The body of each resistor ends on the filter node (r1), which holds still,
* because the kit scales the body with the substrate voltage at that end.
xr1p sp f1p vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.1    $ 30 kohm with its heads
xr1n sn f1n vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.1
xc1p f1p vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51    $ 0.15 pF
xc1n f1n vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51

* CHOPPER
* After the first stage, where the ripple current through the switches is small. Everything behind it,
* the comparator's offset and its kickback into the later stages included, changes sign with swap.
xcpn f1p swap_b cp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, about 3 kohm in series with r2
xcpp f1p swap cp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcnn f1n swap_b cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcnp f1n swap cn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxpn f1p swap cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxpp f1p swap_b cn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxnn f1n swap cp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxnp f1n swap_b cp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* LATER STAGES
xr2p cp f2p vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.74    $ 20 kohm
xr2n cn f2n vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.74
xc2p f2p vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ 0.1 pF
xc2n f2n vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xr3p f2p inp vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.42    $ 25 kohm
xr3n f2n inn vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.42
xc3p inp vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ 0.1 pF beside the comparator's gates
xc3n inn vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* COMPARATOR CLOCK GATE
xckp1 ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckp2 ckn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckn1 ckn ck ckm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckn2 ckm en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckip ckc ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ drives the comparator's first clock inverter
xckin ckc ckn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
