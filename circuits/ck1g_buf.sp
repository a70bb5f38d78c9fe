.subckt ck1g_buf in out vdd vss
xb1p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ fanout of four into the output stage
xb1n mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb2p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ 40 fF of mux clock pins plus the route, about 60 ps (delay table, wn 1.00 into 10 fF)
xb2n out mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xwire out vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3    $ stands for the route to both final muxes, about 20 fF
.ends
