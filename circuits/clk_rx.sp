.subckt clk_rx ckp ckn iref ck vdd vss

* TERMINATION
xtermp ckp ctap sky130_fd_pr__res_generic_po w=5 l=5.15    $ 50 ohm of 48 ohm/sq poly, which has no head term
xtermn ckn ctap sky130_fd_pr__res_generic_po w=5 l=5.15
xdecap ctap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30    $ about 1.9 pF

* BIAS, 100 uA IN, 1 mA TAIL
xbias iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail tail iref vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.3 ad=58 as=58 pd=400.58 ps=400.58    $ 5 uA/um keeps vdsat near 0.1 V under a 0.2 V tail node

* INPUT PAIR
* The pair is lvt because a regular nfet at l = 0.15 needs about 0.8 V of VGS at this current with its
* body effect, which leaves the tail in triode at the 0.9 V input common mode.
xinp outa ckp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58    $ 12.5 uA/um, gm/ID about 13 and fT about 25 GHz (lvt table)
xinn out1 ckn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xloada outa outa vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58    $ balance point near 0.8 V, the first inverter threshold
xloadb out1 outa vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* OUTPUT INVERTERS
xinv1p n1 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1n n1 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p ck n1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 40 fF of line and divider inputs plus the route
xinv2n ck n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwire ck vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3    $ stands for the ck route, about 20 fF

.ends
