.subckt ck1g_buf in out vdd vss
xb1p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38    $ twice the fanout-of-four size, because a slow mid edge turns the output stage's mismatch into delay
xb1n mid in vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xb2p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58    $ both trees' clock pins (about 30 fF) and the route, fanout of three from mid
xb2n out mid vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xwire out vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3    $ stands for the route to both final muxes, about 20 fF
.ends
