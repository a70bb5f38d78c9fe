.subckt zcal zq pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 zq_en zq_sel word_clk q q_b vdd vss

* ZQ PIN
xzqpad zq vdd vss pad_esd

* REPLICA A GATES
xga_base en_a vdd pa_base na_base vdd vss zcal_leg_drv
xga0 en_a pu0 pa0 na0 vdd vss zcal_leg_drv
xga1 en_a pu1 pa1 na1 vdd vss zcal_leg_drv
xga2 en_a pu2 pa2 na2 vdd vss zcal_leg_drv
xga3 en_a pu3 pa3 na3 vdd vss zcal_leg_drv
xga_half en_a vdd pa_half na_half vdd vss zcal_leg_drv

* REPLICA A, SIX SLICES OF PULL-UP AGAINST ZQ
xa0 pa_base pa0 pa1 pa2 pa3 zq vdd vss zcal_pu_unit
xa1 pa_base pa0 pa1 pa2 pa3 zq vdd vss zcal_pu_unit
xa2 pa_base pa0 pa1 pa2 pa3 zq vdd vss zcal_pu_unit
xa3 pa_base pa0 pa1 pa2 pa3 zq vdd vss zcal_pu_unit
xa4 pa_base pa0 pa1 pa2 pa3 zq vdd vss zcal_pu_unit
xa5 pa_base pa0 pa1 pa2 pa3 zq vdd vss zcal_pu_unit
xa_half pa_half zq vdd vss zcal_half_pu

* REPLICA B GATES
xgb_base en_b vdd pb_base nb_base vdd vss zcal_leg_drv
xgb0 en_b pu0 pb0 nb0 vdd vss zcal_leg_drv
xgb1 en_b pu1 pb1 nb1 vdd vss zcal_leg_drv
xgb2 en_b pu2 pb2 nb2 vdd vss zcal_leg_drv
xgb3 en_b pu3 pb3 nb3 vdd vss zcal_leg_drv
xgc_base en_b vdd pc_base nc_base vdd vss zcal_leg_drv
xgc0 en_b pd0 pc0 nc0 vdd vss zcal_leg_drv
xgc1 en_b pd1 pc1 nc1 vdd vss zcal_leg_drv
xgc2 en_b pd2 pc2 nc2 vdd vss zcal_leg_drv
xgc3 en_b pd3 pc3 nc3 vdd vss zcal_leg_drv
xgc_half en_b vdd pc_half nc_half vdd vss zcal_leg_drv

* REPLICA B, THREE SLICES OF PULL-UP OVER SIX OF PULL-DOWN
xbu0 pb_base pb0 pb1 pb2 pb3 node_b vdd vss zcal_pu_unit
xbu1 pb_base pb0 pb1 pb2 pb3 node_b vdd vss zcal_pu_unit
xbu2 pb_base pb0 pb1 pb2 pb3 node_b vdd vss zcal_pu_unit
xbd0 nc_base nc0 nc1 nc2 nc3 node_b vdd vss zcal_pd_unit
xbd1 nc_base nc0 nc1 nc2 nc3 node_b vdd vss zcal_pd_unit
xbd2 nc_base nc0 nc1 nc2 nc3 node_b vdd vss zcal_pd_unit
xbd3 nc_base nc0 nc1 nc2 nc3 node_b vdd vss zcal_pd_unit
xbd4 nc_base nc0 nc1 nc2 nc3 node_b vdd vss zcal_pd_unit
xbd5 nc_base nc0 nc1 nc2 nc3 node_b vdd vss zcal_pd_unit
xb_half nc_half node_b vdd vss zcal_half_pd

* REFERENCE, SELECT AND COMPARATOR
xladder zq_en tap vdd vss zcal_ladder
xsel zq node_b tap sel_a zq_sel inp inn vdd vss zcal_select
xcomp clk inp inn q q_b vdd vss zcal_comp

* REPLICA ENABLES
xctrl zq_en zq_sel en_a en_b sel_a vdd vss zcal_ctrl

* COMPARATOR CLOCK, WORD_CLK / 2
* The divide to 62.5 MHz is placed here, beside its only load, and not in clk_div. The serializer's
* retime timing is set by the loads on clk_div's outputs, and a divider stage added there would move
* it. Here word_clk sees one more clock pin and no 62.5 MHz route crosses the lane.
xdiv word_clk clk vdd vss div2

.ends
