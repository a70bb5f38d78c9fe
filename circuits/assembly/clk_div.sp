.subckt clk_div ck ck500 ck250 word_clk vdd vss
* Every stage turns on the rising edge of ck, so the 4:2 changes keep one place in the ck1g period
* whatever the duty of the bench clock.
xd500 ck ck500 vdd vss div2
xd250 ck500 ck250 vdd vss div2
xdword ck250 word_clk vdd vss div2
.ends
