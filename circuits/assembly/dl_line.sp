.subckt dl_line in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 f0 f1 f2 f3 f4 f5 f6 fh vdd vss

* COARSE CHAIN
* thermometer select, c(k)=1 passes the edge back from cell k+1; the last cell always turns
xcell0 in ret1 c0 vdd coarse_out vdd vss dl_coarse_cell
xcell1 in ret2 c1 c0 ret1 vdd vss dl_coarse_cell
xcell2 in ret3 c2 c1 ret2 vdd vss dl_coarse_cell
xcell3 in ret4 c3 c2 ret3 vdd vss dl_coarse_cell
xcell4 in ret5 c4 c3 ret4 vdd vss dl_coarse_cell
xcell5 in ret6 c5 c4 ret5 vdd vss dl_coarse_cell
xcell6 in ret7 c6 c5 ret6 vdd vss dl_coarse_cell
xcell7 in ret8 c7 c6 ret7 vdd vss dl_coarse_cell
xcell8 in ret9 c8 c7 ret8 vdd vss dl_coarse_cell
xcell9 in ret10 c9 c8 ret9 vdd vss dl_coarse_cell
xcell10 in ret11 c10 c9 ret10 vdd vss dl_coarse_cell
xcell11 in ret12 c11 c10 ret11 vdd vss dl_coarse_cell
xcell12 in ret13 c12 c11 ret12 vdd vss dl_coarse_cell
xcell13 in ret14 c13 c12 ret13 vdd vss dl_coarse_cell
xcell14 in ret15 c14 c13 ret14 vdd vss dl_coarse_cell
xcell15 in ret16 c15 c14 ret15 vdd vss dl_coarse_cell
xcell16 in ret17 c16 c15 ret16 vdd vss dl_coarse_cell
xcell17 in ret18 c17 c16 ret17 vdd vss dl_coarse_cell
xcell18 in ret19 c18 c17 ret18 vdd vss dl_coarse_cell
xcell19 in ret20 c19 c18 ret19 vdd vss dl_coarse_cell
xcell20 in ret21 c20 c19 ret20 vdd vss dl_coarse_cell
xcell21 in ret22 c21 c20 ret21 vdd vss dl_coarse_cell
xcell22 in ret23 c22 c21 ret22 vdd vss dl_coarse_cell
xcell23 in ret24 c23 c22 ret23 vdd vss dl_coarse_cell
xcell24 in ret25 c24 c23 ret24 vdd vss dl_coarse_cell
xcell25 in ret26 c25 c24 ret25 vdd vss dl_coarse_cell
xcell26 in ret27 c26 c25 ret26 vdd vss dl_coarse_cell
xcell27 in ret28 c27 c26 ret27 vdd vss dl_coarse_cell
xcell28 in ret29 c28 c27 ret28 vdd vss dl_coarse_cell
xcell29 in ret30 c29 c28 ret29 vdd vss dl_coarse_cell
xcell30 in ret31 c30 c29 ret30 vdd vss dl_coarse_cell
xcell31 in vss vss c30 ret31 vdd vss dl_coarse_cell

* FINE BANK AND OUTPUT
xfine coarse_out fine_out f0 f1 f2 f3 f4 f5 f6 fh vdd vss dl_fine_bank
xout fine_out out vdd vss dl_out_buf
.ends dl_line
