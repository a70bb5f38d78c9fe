.subckt dcd_comp clk inp inn q q_b vdd vss

* CLOCK BUFFER
xck1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xck1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xck2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xck2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TAIL
xtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* A third of the zcal pair's gate. The full 24 um pair took about 50 fC from the filter at each
* evaluation and swung the inputs' common mode by 400 mV. The offset grows to about 5 mV sigma, which the
* chopper removes.
xinp dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LATCH
* L = 0.3 um keeps each latch pair near 6 mV sigma (nfet) and 13 mV (pfet), which the gain of the
* input phase divides several times over at the input.
xlnp outn outp dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn outp outn dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
xrop outp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xron outn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp dp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn dn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT LATCH, NOR SR
* Each latch output drives one inverter, whatever q holds. A NAND latch on outp and outn loaded them
* by the state of q, and the comparator kept its last decision over a 3.5 mV band at its inputs.
xbnp sn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ sn rises when inp is above inn
xbnn sn outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbpp rn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbpn rn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqbp1 qbs sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xqbp2 q_b q qbs vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xqbn1 q_b sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqbn2 q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqp1 qs rn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xqp2 q q_b qs vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xqn1 q rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqn2 q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE
xwq q vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4    $ stands for the route to the logic, about 5 fF
xwqb q_b vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

.ends
