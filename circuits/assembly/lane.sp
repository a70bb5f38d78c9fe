.subckt lane ckp ckn iref md0 md1 md2 md3 md4 md5 md6 md7 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ f0 f1 f2 f3 f4 f5 f6 fh dl_sw pd_swap ps8 ps9 ps10 ps11 idle tpu0 tpu1 tpu2 tpu3 tpd0 tpd1 tpd2 tpd3
+ dcd_en dcd_sel dcd_swap txp txn ck250 word_clk pd_q dcd_q vdd vss

* CLOCKS
xrx ckp ckn iref ck vdd vss clk_rx
xdiv ck ck500 ck250 word_clk vdd vss clk_div

* LINE CODES
xcodes ck c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ f0 f1 f2 f3 f4 f5 f6 fh dl_sw
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8 lc9 lc10 lc11 lc12 lc13 lc14 lc15 lc16 lc17 lc18 lc19 lc20 lc21 lc22 lc23 lc24 lc25 lc26 lc27 lc28 lc29 lc30
+ lf0 lf1 lf2 lf3 lf4 lf5 lf6 lfh lsw vdd vss dl_code_latch

* HALF-RATE CLOCK REBUILD
xset ck set_out lsw vdd vss dl_setpath
xline ck line_out lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8 lc9 lc10 lc11 lc12 lc13 lc14 lc15 lc16 lc17 lc18 lc19 lc20 lc21 lc22 lc23 lc24 lc25 lc26 lc27 lc28 lc29 lc30
+ lf0 lf1 lf2 lf3 lf4 lf5 lf6 lfh vdd vss dl_line
xpd line_out set_out pd_swap pd_q vdd vss pd_bb
xrebuild set_out line_out ck1g ck1g_b vdd vss clk_rebuild

* SERIALIZERS
xser_main md0 md1 md2 md3 md4 md5 md6 md7 ck250 ck500 ck1g ck1g_b main_p main_n vdd vss ser_tree
xser_post pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 ck250 ck500 ck1g ck1g_b post_p post_n vdd vss ser_tree

* DUTY DETECTOR
xdcd main_p main_n ck1g ck1g_b ck250 dcd_en dcd_sel dcd_swap dcd_q vdd vss dcd

* DRIVER AND PADS
xdrv main_p main_n post_p post_n ps8 ps9 ps10 ps11 idle tpu0 tpu1 tpu2 tpu3 tpd0 tpd1 tpd2 tpd3
+ txp txn vdd vss driver
.ends
