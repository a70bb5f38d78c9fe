.subckt zcal_half_pd ngate node vdd vss

* HALF-STEP LEG
* Three weight-1 legs are half of the weight-1 step of six slices. They copy the slice's weight-1 leg
* rather than a longer resistor, because the heads would not scale.
xr0 node leg0 vss sky130_fd_pr__res_high_po w=0.35 l=13.86
xn0 leg0 ngate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr1 node leg1 vss sky130_fd_pr__res_high_po w=0.35 l=13.86
xn1 leg1 ngate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr2 node leg2 vss sky130_fd_pr__res_high_po w=0.35 l=13.86
xn2 leg2 ngate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends
