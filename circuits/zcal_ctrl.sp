.subckt zcal_ctrl zq_en zq_sel en_a en_b sel_n vdd vss

* INPUT INVERTERS
xenp en_n zq_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn en_n zq_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xselp sel_n zq_sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xseln sel_n zq_sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REPLICA A ON, NOR OF EN_N AND ZQ_SEL
* en_a carries six leg driver enables and en_b eleven, about 30 and 50 fF with their routes. The
* stacked pfets are four times the nfets, so both edges settle inside 0.5 ns, well ahead of the comparator.
xap1 a_stack en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap2 en_a zq_sel a_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xan1 en_a en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xan2 en_a zq_sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* REPLICA B ON, NOR OF EN_N AND SEL_N
xbp1 b_stack en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 en_b sel_n b_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn1 en_b en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbn2 en_b sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* WIRE
xwa en_a vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2    $ stands for the enable route across replica A, about 10 fF
xwb en_b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3    $ replica B is wider, about 20 fF

.ends
