.subckt zcal_pd_unit ngate_base ngate0 ngate1 ngate2 ngate3 node vdd vss

* BASE LEG
* Resistors and switches copy the pull-down half of drv_slice, so the replica tracks the slice over corners.
xrbase node leg_base vss sky130_fd_pr__res_high_po w=2.85 l=4.96
xnbase leg_base ngate_base vss vss sky130_fd_pr__nfet_01v8 w=2.09 l=0.15 m=4 mult=4 ad=0.61 as=0.61 pd=4.76 ps=4.76

* TRIM LEGS, WEIGHTS 1 2 4 8
xr0 node leg0 vss sky130_fd_pr__res_high_po w=0.35 l=13.86
xn0 leg0 ngate0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

xr1 node leg1 vss sky130_fd_pr__res_high_po w=0.69 l=14.23
xn1 leg1 ngate1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38

xr2 node leg2 vss sky130_fd_pr__res_high_po w=0.69 l=6.56
xn2 leg2 ngate2 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.48 as=0.48 pd=3.86 ps=3.86

xr3 node leg3 vss sky130_fd_pr__res_high_po w=1.41 l=6.64
xn3 leg3 ngate3 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 m=2 mult=2 ad=0.48 as=0.48 pd=3.86 ps=3.86

* WIRE
xwnode node vss sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07    $ stands for this unit's share of the replica bus, about 3 fF

.ends
