.subckt ser_ckbuf a y yb vdd vss

xinv1p yb a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinv1n yb a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv2p y yb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ about 25 fF of latch and flop clock gates plus the route
xinv2n y yb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOCAL CLOCK ROUTES
xwirey y vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2    $ stands for the route to the stage, about 10 fF
xwireyb yb vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

.ends
