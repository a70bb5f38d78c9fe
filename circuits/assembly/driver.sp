.subckt driver main_p main_n post_p post_n ps8 ps9 ps10 ps11 idle tpu0 tpu1 tpu2 tpu3 tpd0 tpd1
+ tpd2 tpd3 txp txn vdd vss

* SIDES
xsidep main_p post_p ps8 ps9 ps10 ps11 idle tpu0 tpu1 tpu2 tpu3 tpd0 tpd1 tpd2 tpd3 txp vdd vss drv_side
xsiden main_n post_n ps8 ps9 ps10 ps11 idle tpu0 tpu1 tpu2 tpu3 tpd0 tpd1 tpd2 tpd3 txn vdd vss drv_side

* PADS
xpadp txp vdd vss pad_esd
xpadn txn vdd vss pad_esd

.ends
