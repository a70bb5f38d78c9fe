.subckt drv_slice pgate_base pgate0 pgate1 pgate2 pgate3 ngate_base ngate0 ngate1 ngate2 ngate3 pad vdd vss

* BASE LEG
* Each leg's resistor is shared by its pull-up and pull-down switch. Junction areas are per finger, from the
* drawn slice (layout/drv_slice.py): the drain is the leg side, shared between fingers.
xrbase pad leg_base vss sky130_fd_pr__res_high_po w=2.85 l=4.96    $ 2.85 um wide for matching against the zq replica
xpbase leg_base pgate_base vdd vdd sky130_fd_pr__pfet_01v8 w=3.56 l=0.15 m=10 mult=10 ad=0.587 as=0.691 pd=3.89 ps=4.66    $ 12% of the leg at the high level
xnbase leg_base ngate_base vss vss sky130_fd_pr__nfet_01v8 w=2.09 l=0.15 m=4 mult=4 ad=0.345 as=0.496 pd=2.42 ps=3.61    $ 12% of the leg at the low level

* TRIM LEGS, WEIGHTS 1 2 4 8
* Switches scale with their leg's weight, except that the two narrowest nfets are widened for narrow-width Ron.
xr0 pad leg0 vss sky130_fd_pr__res_high_po w=0.35 l=13.86    $ 2% under weight 1, so the step from code 0 stays under 5% at ss
xp0 leg0 pgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.527 as=0.527 pd=4.02 ps=4.02
xn0 leg0 ngate0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.155 as=0.155 pd=1.62 ps=1.62

xr1 pad leg1 vss sky130_fd_pr__res_high_po w=0.69 l=14.23
xp1 leg1 pgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.49 l=0.15 ad=1.082 as=1.082 pd=7.6 ps=7.6
xn1 leg1 ngate1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.279 as=0.279 pd=2.42 ps=2.42

xr2 pad leg2 vss sky130_fd_pr__res_high_po w=0.69 l=6.56
xp2 leg2 pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.49 l=0.15 m=2 mult=2 ad=0.576 as=1.082 pd=3.82 ps=7.6
xn2 leg2 ngate2 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.508 as=0.508 pd=3.9 ps=3.9

xr3 pad leg3 vss sky130_fd_pr__res_high_po w=1.41 l=6.64
xp3 leg3 pgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.49 l=0.15 m=4 mult=4 ad=0.576 as=0.829 pd=3.82 ps=5.71
xn3 leg3 ngate3 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 m=2 mult=2 ad=0.271 as=0.508 pd=1.97 ps=3.9

.ends
