.subckt predrv d_main d_post sel_main sel_post tpu0 tpu1 tpu2 tpu3 tpd_b0 tpd_b1 tpd_b2 tpd_b3
+ pgate_base pgate0 pgate1 pgate2 pgate3 ngate_base ngate0 ngate1 ngate2 ngate3 vdd vss

* DATA SELECT, AOI22
* Each pull-up branch puts its select device at vdd and its data device at data_b, so main and post slices
* switch through the same stack. The minimum branch only holds data_b high while neither input is selected.
* No branch pulls up with both inputs selected and both low, so drv_ctrl must never select both.
xwmain d_main vss sky130_fd_pr__cap_mim_m3_1 w=0.85 l=0.85    $ stands for this slice's share of the data route, about 2 fF
xwpost d_post vss sky130_fd_pr__cap_mim_m3_1 w=0.85 l=0.85
xsn1 data_b d_main sm vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78
xsn2 sm sel_main vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78
xsn3 data_b d_post sp vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78
xsn4 sp sel_post vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78
xsp1 sum sel_post vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xsp2 data_b d_main sum vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xsp3 sup sel_main vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xsp4 data_b d_post sup vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xsp5 sui sel_main vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp6 data_b sel_post sui vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BUFFER
* The pad's rising edge passes the nfet stacks of the select and of the NAND, and its falling edge the pfet
* stacks, so their difference moves with the n to p ratio of the corner. The buffer is weak on purpose: it
* puts more of each edge's delay in a device of the other kind. Together with the select stack above, it took
* the driver's own rise lead from 28 ps at ss and 55 ps at ff to 40 and 43 ps.
xbn data data_b vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18
xbp data data_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78
xwdata data vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4    $ stands for the data route to ten gate drivers, about 5 fF

* PULL-UP GATE DRIVERS, NAND2 WITH THE TRIM BIT
* The data device sits next to the output and the static enable next to vss, so the stack node stays low.
xubn1 pgate_base data ubn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ pair skew: the base pull-up turns on later, mostly at ff
xubn2 ubn vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xubp pgate_base data vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

xu3n1 pgate3 data u3n vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.96 as=0.96 pd=7.18 ps=7.18    $ pair skew: leg 3 turns on sooner where it is used, at ss
xu3n2 u3n tpu3 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.96 as=0.96 pd=7.18 ps=7.18
xu3p1 pgate3 data vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xu3p2 pgate3 tpu3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xu2n1 pgate2 data u2n vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78
xu2n2 u2n tpu2 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78
xu2p1 pgate2 data vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xu2p2 pgate2 tpu2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xu1n1 pgate1 data u1n vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu1n2 u1n tpu1 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu1p1 pgate1 data vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xu1p2 pgate1 tpu1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xu0n1 pgate0 data u0n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu0n2 u0n tpu0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu0p1 pgate0 data vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu0p2 pgate0 tpu0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PULL-DOWN GATE DRIVERS, NOR2 WITH THE INVERTED TRIM BIT
* Every gate driver turns its switch off through one wide device and on through a stack, so a leg's pull-up
* and pull-down switches, which share one resistor, never conduct together.
xdbn ngate_base data vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbp1 dbp vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbp2 ngate_base data dbp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xd3n1 ngate3 data vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xd3n2 ngate3 tpd_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p1 d3p tpd_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xd3p2 ngate3 data d3p vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78

xd2n1 ngate2 data vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xd2n2 ngate2 tpd_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p1 d2p tpd_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xd2p2 ngate2 data d2p vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18

xd1n1 ngate1 data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1n2 ngate1 tpd_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1p1 d1p tpd_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1p2 ngate1 data d1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xd0n1 ngate0 data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0n2 ngate0 tpd_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0p1 d0p tpd_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0p2 ngate0 data d0p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
