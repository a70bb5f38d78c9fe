.subckt zcal_pu_unit pgate_base pgate0 pgate1 pgate2 pgate3 node vdd vss

* BASE LEG
* Resistors and switches copy the pull-up half of drv_slice, so the replica tracks the slice over corners.
xrbase node leg_base vss sky130_fd_pr__res_high_po w=2.85 l=4.96
xpbase leg_base pgate_base vdd vdd sky130_fd_pr__pfet_01v8 w=3.56 l=0.15 m=10 mult=10 ad=1.03 as=1.03 pd=7.7 ps=7.7

* TRIM LEGS, WEIGHTS 1 2 4 8
xr0 node leg0 vss sky130_fd_pr__res_high_po w=0.35 l=13.86
xp0 leg0 pgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.49 as=0.49 pd=3.98 ps=3.98

xr1 node leg1 vss sky130_fd_pr__res_high_po w=0.69 l=14.23
xp1 leg1 pgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.49 l=0.15 ad=1.01 as=1.01 pd=7.56 ps=7.56

xr2 node leg2 vss sky130_fd_pr__res_high_po w=0.69 l=6.56
xp2 leg2 pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.49 l=0.15 m=2 mult=2 ad=1.01 as=1.01 pd=7.56 ps=7.56

xr3 node leg3 vss sky130_fd_pr__res_high_po w=1.41 l=6.64
xp3 leg3 pgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.49 l=0.15 m=4 mult=4 ad=1.01 as=1.01 pd=7.56 ps=7.56

* WIRE
xwnode node vss sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07    $ stands for this unit's share of the replica bus, about 3 fF

.ends
