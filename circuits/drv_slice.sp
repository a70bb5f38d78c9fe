.subckt drv_slice pgate_base pgate0 pgate1 pgate2 pgate3 ngate_base ngate0 ngate1 ngate2 ngate3 pad vdd vss

* BASE LEG
* Each leg's resistor is shared by its pull-up and pull-down switch.
xrbase pad leg_base vss sky130_fd_pr__res_high_po w=2.85 l=4.96    $ 2.85 um wide for matching against the zq replica
xpbase leg_base pgate_base vdd vdd sky130_fd_pr__pfet_01v8 w=3.56 l=0.15 m=10 mult=10 ad=1.03 as=1.03 pd=7.7 ps=7.7    $ 12% of the leg at the high level
xnbase leg_base ngate_base vss vss sky130_fd_pr__nfet_01v8 w=2.09 l=0.15 m=4 mult=4 ad=0.61 as=0.61 pd=4.76 ps=4.76    $ 12% of the leg at the low level

* TRIM LEGS, WEIGHTS 1 2 4 8
* Switches scale with their leg's weight, except that the two narrowest nfets are widened for narrow-width Ron.
xr0 pad leg0 vss sky130_fd_pr__res_high_po w=0.35 l=13.86    $ 2% under weight 1, so the step from code 0 stays under 5% at ss
xp0 leg0 pgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.49 as=0.49 pd=3.98 ps=3.98
xn0 leg0 ngate0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

xr1 pad leg1 vss sky130_fd_pr__res_high_po w=0.69 l=14.23
xp1 leg1 pgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.49 l=0.15 ad=1.01 as=1.01 pd=7.56 ps=7.56
xn1 leg1 ngate1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38

xr2 pad leg2 vss sky130_fd_pr__res_high_po w=0.69 l=6.56
xp2 leg2 pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.49 l=0.15 m=2 mult=2 ad=1.01 as=1.01 pd=7.56 ps=7.56
xn2 leg2 ngate2 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.48 as=0.48 pd=3.86 ps=3.86

xr3 pad leg3 vss sky130_fd_pr__res_high_po w=1.41 l=6.64
xp3 leg3 pgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.49 l=0.15 m=4 mult=4 ad=1.01 as=1.01 pd=7.56 ps=7.56
xn3 leg3 ngate3 vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 m=2 mult=2 ad=0.48 as=0.48 pd=3.86 ps=3.86

* WIRE
xwpad pad vss sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07    $ stands for this slice's share of the pad bus, about 3 fF

.ends
