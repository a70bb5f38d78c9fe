.subckt zcal_half_pu pgate node vdd vss

* HALF-STEP LEG
* Three weight-1 legs are half of the weight-1 step of six slices. They copy the slice's weight-1 leg
* rather than a longer resistor, because the heads would not scale.
xr0 node leg0 vss sky130_fd_pr__res_high_po w=0.35 l=13.86
xp0 leg0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.49 as=0.49 pd=3.98 ps=3.98
xr1 node leg1 vss sky130_fd_pr__res_high_po w=0.35 l=13.86
xp1 leg1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.49 as=0.49 pd=3.98 ps=3.98
xr2 node leg2 vss sky130_fd_pr__res_high_po w=0.35 l=13.86
xp2 leg2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.49 as=0.49 pd=3.98 ps=3.98

.ends
