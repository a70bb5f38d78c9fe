.subckt dl_out_buf in out vdd vss

* OUTPUT INVERTERS
* Three stages, so the output edge keeps nearly one shape whatever the fine code does to the slope of
* the bank's last node. The PD compares it with the set path's edge at two different fine codes.
xinv1p mid1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xinv1n mid1 in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ same gate as a bank receiver, so the last node carries the load of the others
xinv2p mid2 mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xinv2n mid2 mid1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xinv3p out mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv3n out mid2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the PD input (10 fF), the pulse generator and the route

* WIRE
xwire out vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1  $ kit cap for the route to the pulse generator, 2.6 fF
.ends dl_out_buf
