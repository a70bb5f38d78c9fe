.subckt zcal_select node_a node_b tap sel_a sel_b inp inn vdd vss

* SELECT INVERTERS
xiap sel_a_b sel_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xian sel_a_b sel_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xibp sel_b_b sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xibn sel_b_b sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REPLICA NODES TO INP
* Both replica nodes reach the comparator through equal switches, so replica B sees the offset that
* replica A was trimmed against.
xna node_a sel_a inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa node_a sel_a_b inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb node_b sel_b inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb node_b sel_b_b inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAP TO INN
* One switch always on and one always off give inn the same switch and junction load as inp.
xnt tap vdd inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt tap vss inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd tap vss inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd tap vdd inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE
xwinp inp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4    $ stands for the route to the comparator, about 5 fF
xwinn inn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

.ends
