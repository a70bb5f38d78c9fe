.subckt zcal_leg_drv en bit gate_p gate_n vdd vss

* NAND2, PULL-UP GATE
* Like the slice's own gate drivers, the stack holds the static enable next to vss and each gate sits
* exactly on a rail, so the replica switches see the slice's gate voltage.
xn1 gate_p bit stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 stack en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 gate_p bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 gate_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTER, PULL-DOWN GATE
xn3 gate_n gate_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp3 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE
xwire gate_p vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2    $ stands for the gate route across the replica, about 10 fF

.ends
