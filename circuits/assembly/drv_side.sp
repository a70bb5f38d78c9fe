.subckt drv_side d_main d_post ps8 ps9 ps10 ps11 idle tpu0 tpu1 tpu2 tpu3 tpd0 tpd1 tpd2 tpd3 pad vdd vss

* CONTROL
xctrl d_post idle ps8 ps9 ps10 ps11 tpd0 tpd1 tpd2 tpd3 idle_b sel_main8 sel_main9 sel_main10 sel_main11
+ sel_post8 sel_post9 sel_post10 sel_post11 tpd_b0 tpd_b1 tpd_b2 tpd_b3 vdd vss drv_ctrl

* SLICES 0 TO 5, HIGH IN IDLE
* In idle these slices select their post input, which is tied high.
xpre0 d_main vdd idle_b idle tpu0 tpu1 tpu2 tpu3 tpd_b0 tpd_b1 tpd_b2 tpd_b3 pgb0 pg0_0 pg1_0 pg2_0 pg3_0 ngb0 ng0_0 ng1_0 ng2_0 ng3_0 vdd vss predrv
xslice0 pgb0 pg0_0 pg1_0 pg2_0 pg3_0 ngb0 ng0_0 ng1_0 ng2_0 ng3_0 pad vdd vss drv_slice
xpre1 d_main vdd idle_b idle tpu0 tpu1 tpu2 tpu3 tpd_b0 tpd_b1 tpd_b2 tpd_b3 pgb1 pg0_1 pg1_1 pg2_1 pg3_1 ngb1 ng0_1 ng1_1 ng2_1 ng3_1 vdd vss predrv
xslice1 pgb1 pg0_1 pg1_1 pg2_1 pg3_1 ngb1 ng0_1 ng1_1 ng2_1 ng3_1 pad vdd vss drv_slice
xpre2 d_main vdd idle_b idle tpu0 tpu1 tpu2 tpu3 tpd_b0 tpd_b1 tpd_b2 tpd_b3 pgb2 pg0_2 pg1_2 pg2_2 pg3_2 ngb2 ng0_2 ng1_2 ng2_2 ng3_2 vdd vss predrv
xslice2 pgb2 pg0_2 pg1_2 pg2_2 pg3_2 ngb2 ng0_2 ng1_2 ng2_2 ng3_2 pad vdd vss drv_slice
xpre3 d_main vdd idle_b idle tpu0 tpu1 tpu2 tpu3 tpd_b0 tpd_b1 tpd_b2 tpd_b3 pgb3 pg0_3 pg1_3 pg2_3 pg3_3 ngb3 ng0_3 ng1_3 ng2_3 ng3_3 vdd vss predrv
xslice3 pgb3 pg0_3 pg1_3 pg2_3 pg3_3 ngb3 ng0_3 ng1_3 ng2_3 ng3_3 pad vdd vss drv_slice
xpre4 d_main vdd idle_b idle tpu0 tpu1 tpu2 tpu3 tpd_b0 tpd_b1 tpd_b2 tpd_b3 pgb4 pg0_4 pg1_4 pg2_4 pg3_4 ngb4 ng0_4 ng1_4 ng2_4 ng3_4 vdd vss predrv
xslice4 pgb4 pg0_4 pg1_4 pg2_4 pg3_4 ngb4 ng0_4 ng1_4 ng2_4 ng3_4 pad vdd vss drv_slice
xpre5 d_main vdd idle_b idle tpu0 tpu1 tpu2 tpu3 tpd_b0 tpd_b1 tpd_b2 tpd_b3 pgb5 pg0_5 pg1_5 pg2_5 pg3_5 ngb5 ng0_5 ng1_5 ng2_5 ng3_5 vdd vss predrv
xslice5 pgb5 pg0_5 pg1_5 pg2_5 pg3_5 ngb5 ng0_5 ng1_5 ng2_5 ng3_5 pad vdd vss drv_slice

* SLICES 6 AND 7, LOW IN IDLE
xpre6 d_main vss idle_b vss tpu0 tpu1 tpu2 tpu3 tpd_b0 tpd_b1 tpd_b2 tpd_b3 pgb6 pg0_6 pg1_6 pg2_6 pg3_6 ngb6 ng0_6 ng1_6 ng2_6 ng3_6 vdd vss predrv
xslice6 pgb6 pg0_6 pg1_6 pg2_6 pg3_6 ngb6 ng0_6 ng1_6 ng2_6 ng3_6 pad vdd vss drv_slice
xpre7 d_main vss idle_b vss tpu0 tpu1 tpu2 tpu3 tpd_b0 tpd_b1 tpd_b2 tpd_b3 pgb7 pg0_7 pg1_7 pg2_7 pg3_7 ngb7 ng0_7 ng1_7 ng2_7 ng3_7 vdd vss predrv
xslice7 pgb7 pg0_7 pg1_7 pg2_7 pg3_7 ngb7 ng0_7 ng1_7 ng2_7 ng3_7 pad vdd vss drv_slice

* SLICES 8 TO 11, MAIN OR POST, LOW IN IDLE
xpre8 d_main d_post sel_main8 sel_post8 tpu0 tpu1 tpu2 tpu3 tpd_b0 tpd_b1 tpd_b2 tpd_b3 pgb8 pg0_8 pg1_8 pg2_8 pg3_8 ngb8 ng0_8 ng1_8 ng2_8 ng3_8 vdd vss predrv
xslice8 pgb8 pg0_8 pg1_8 pg2_8 pg3_8 ngb8 ng0_8 ng1_8 ng2_8 ng3_8 pad vdd vss drv_slice
xpre9 d_main d_post sel_main9 sel_post9 tpu0 tpu1 tpu2 tpu3 tpd_b0 tpd_b1 tpd_b2 tpd_b3 pgb9 pg0_9 pg1_9 pg2_9 pg3_9 ngb9 ng0_9 ng1_9 ng2_9 ng3_9 vdd vss predrv
xslice9 pgb9 pg0_9 pg1_9 pg2_9 pg3_9 ngb9 ng0_9 ng1_9 ng2_9 ng3_9 pad vdd vss drv_slice
xpre10 d_main d_post sel_main10 sel_post10 tpu0 tpu1 tpu2 tpu3 tpd_b0 tpd_b1 tpd_b2 tpd_b3 pgb10 pg0_10 pg1_10 pg2_10 pg3_10 ngb10 ng0_10 ng1_10 ng2_10 ng3_10 vdd vss predrv
xslice10 pgb10 pg0_10 pg1_10 pg2_10 pg3_10 ngb10 ng0_10 ng1_10 ng2_10 ng3_10 pad vdd vss drv_slice
xpre11 d_main d_post sel_main11 sel_post11 tpu0 tpu1 tpu2 tpu3 tpd_b0 tpd_b1 tpd_b2 tpd_b3 pgb11 pg0_11 pg1_11 pg2_11 pg3_11 ngb11 ng0_11 ng1_11 ng2_11 ng3_11 vdd vss predrv
xslice11 pgb11 pg0_11 pg1_11 pg2_11 pg3_11 ngb11 ng0_11 ng1_11 ng2_11 ng3_11 pad vdd vss drv_slice

.ends
