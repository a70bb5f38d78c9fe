.subckt pad_esd pad vdd vss

* ESD DIODES
* Long thin diodes (1 um wide, 60 um long) give the perimeter for HBM current at a modest area.
xdown vss pad sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=122
xup pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=60 perim=122

* PAD METAL
xmetal pad vss sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8    $ stands for the pad metal to substrate, sized for 200 fF in all at 0.9 V

.ends
