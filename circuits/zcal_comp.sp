.subckt zcal_comp clk inp inn q q_b vdd vss

* CLOCK BUFFER
xck1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xck1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xck2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xck2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TAIL
xtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* The inputs sit at VDD/3, where an lvt pair keeps 0.2 to 0.3 V of overdrive. 24 um by 0.5 um a side:
* the kit's lvt Vth mismatch (5.46 mV um) gives 2.2 mV sigma for the pair, and a Monte Carlo of the
* cell gave 2.9 mV (3 sigma 8.8 mV against the 12 mV budget). A pfet pair of the same offset needs
* four times the gate, and its channel charge kicked the inputs by 170 mV.
xinp dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

* OUTPUT LATCH, NAND SR
* outn falls when inp is above inn and sets q. Both outputs rest high in reset, so the latch holds the
* last decision for the logic through the next reset.
xqn1 q outn qs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqn2 qs q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqp1 q outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqp2 q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqbn1 q_b outp qbs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqbn2 qbs q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqbp1 q_b outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqbp2 q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* WIRE
xwq q vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4    $ stands for the route to the logic, about 5 fF
xwqb q_b vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

.ends
