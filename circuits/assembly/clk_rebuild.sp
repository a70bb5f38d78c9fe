.subckt clk_rebuild set_in line_in ck1g ck1g_b vdd vss
xpset set_in set_b vdd vss pulse_gen
xpreset line_in reset_b vdd vss pulse_gen
xlatch set_b reset_b q qb vdd vss sr_latch
xbufq q ck1g vdd vss ck1g_buf
xbufqb qb ck1g_b vdd vss ck1g_buf
.ends
