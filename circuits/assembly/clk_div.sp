.subckt clk_div ck ck500 ck250 word_clk vdd vss
xd500 ck ck500 vdd vss div2_fall
xd250 ck500 ck250 vdd vss div2
xdword ck250 word_clk vdd vss div2
.ends
