.subckt ck1g_buf in out vdd vss
xb1p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98    $ fanout of four into the output stage
xb1n mid in vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xb2p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58    $ sized for 64 fF of clock pins; the two trees now load about 30 fF plus the route
xb2n out mid vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58
xwire out vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3    $ stands for the route to both final muxes, about 20 fF
.ends
