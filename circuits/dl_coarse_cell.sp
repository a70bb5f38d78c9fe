.subckt dl_coarse_cell in ret_in sel sel_prev ret_out vdd vss

* The input is broadcast to every cell, so one coarse step is just the pass gate and the selector
* output (about 73 ps at tt). A buffer in each cell, as in a buffered mux chain, made the step 176 ps
* at tt, more than the fine bank can cover at ss with 1.5 ps steps.

* SELECT INVERTER
xselp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xseln selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TURN GATE
* Only the cell where the thermometer code ends (sel=0, sel_prev=1) lets the input in, so the cells
* beyond it stay quiet and the return input of the turning cell stays low.
xturnp1 turn in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small: 32 of them load ck
xturnp2 turn selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xturnp3 turn sel_prev vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xturnn1 turn in turn_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ its delay is common to every code
xturnn2 turn_s1 selb turn_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xturnn3 turn_s2 sel_prev vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PASS GATE
* ret_in drives the transistors next to the output, because the step runs through it
xpassp1 pass ret_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpassp2 pass sel vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpassn1 pass ret_in pass_s vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ 1.2/1.5 sets the step: 57 ps at ff, 98 at ss
xpassn2 pass_s sel vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* SELECTOR OUTPUT
xoutp1 ret_out pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoutp2 ret_out turn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoutn1 ret_out pass out_s vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xoutn2 out_s turn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* WIRES
xwret ret_out vss sky130_fd_pr__cap_mim_m3_1 w=0.35 l=0.35  $ kit cap for one cell pitch of return route, 0.47 fF
xwin in vss sky130_fd_pr__cap_mim_m3_1 w=0.35 l=0.35  $ kit cap for one cell pitch of broadcast input
.ends dl_coarse_cell
