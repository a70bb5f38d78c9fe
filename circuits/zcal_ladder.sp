.subckt zcal_ladder en tap vdd vss

* ENABLE
xenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SWITCHES
* The top switch is sized for twice the bottom one's resistance (about 8 and 4 ohm), so their drops at
* 0.6 mA cancel at the tap. The pfet to nfet ratio over corners leaves the tap within about 1 mV of VDD/3.
xtop vdd en_b top vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=40 mult=40 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbot bottom en vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=20 mult=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LADDER
* Each resistor is 10 um by 30 um, about 1 kohm. The body mismatch (2.06 %um) and the heads give 0.14%
* sigma, which holds the ladder's 0.5% share of the impedance error at 3 sigma. The tap sees about
* 700 ohm, low enough with the decoupling that the comparator's kickback on it stays close to that on
* the replica node. A 10 kohm ladder with 0.8 pF left 12 mV of offset in the comparator.
xrtop top upper vss sky130_fd_pr__res_high_po w=10 l=30
xrmid upper tap vss sky130_fd_pr__res_high_po w=10 l=30
xrbot tap bottom vss sky130_fd_pr__res_high_po w=10 l=30

* TAP DECOUPLING
xdecap tap vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40    $ about 3.2 pF

.ends
