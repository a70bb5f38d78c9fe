.subckt dl_setpath in out sw vdd vss

* COPY OF THE LINE'S FIRST TWO CELLS
* cell 1 turns whenever cell 0 passes, so sw=1 adds exactly one coarse step
xcell0 in ret1 sw vdd coarse_out vdd vss dl_coarse_cell
xcell1 in vss vss sw ret1 vdd vss dl_coarse_cell

* FINE BANK AT CODE 0 AND OUTPUT
xfine coarse_out fine_out vss vss vss vss vss vss vss vss vdd vss dl_fine_bank
xout fine_out out vdd vss dl_out_buf
.ends dl_setpath
