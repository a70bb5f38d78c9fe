.subckt dcd a_p a_n b_p b_n ck en sel swap q vdd vss
xfront a_p a_n b_p b_n ck en sel swap inp inn ckc vdd vss dcd_front
xcomp ckc inp inn q q_b vdd vss dcd_comp
.ends
