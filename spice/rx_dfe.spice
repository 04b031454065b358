.subckt rx_dfe inp inn clkp clkn de_p de_n do_p do_n ee_p ee_n eo_p eo_n ckp ckn sum_ep sum_en
+ sum_op sum_on h1_0 h1_1 h1_2 h1_3 h1_4 trim_de_0 trim_de_1 trim_de_2 trim_de_3 trim_de_4 trim_de_5
+ trim_do_0 trim_do_1 trim_do_2 trim_do_3 trim_do_4 trim_do_5 trim_ee_0 trim_ee_1 trim_ee_2
+ trim_ee_3 trim_ee_4 trim_ee_5 trim_eo_0 trim_eo_1 trim_eo_2 trim_eo_3 trim_eo_4 trim_eo_5 dlev_0
+ dlev_1 dlev_2 dlev_3 dlev_4 dlev_5 vbn vgn vcc vdd vss wire_scale=1

* CLOCK
xclk clkp clkn ckp ckn vcas vcas_out vbn vcc vss clk_rx

* SUMMERS AND DATA LATCHES
xcore inp inn ckp ckn de_p de_n do_p do_n sum_ep sum_en sum_op sum_on ih1_e ih1_o
+ itr_dep itr_den itr_dop itr_don vcas vcas_out vbn vcc vss dfe_core wire_scale={wire_scale}

* ERROR LATCH WIRES
* estimates for 50 um of Metal3 from each summer output to its error latch
xwire_ep_near sum_ep vss cparasitic C={3.75f*wire_scale}
rwire_ep sum_ep sum_ep_far {9*wire_scale}
xwire_ep_far sum_ep_far vss cparasitic C={3.75f*wire_scale}
xwire_en_near sum_en vss cparasitic C={3.75f*wire_scale}
rwire_en sum_en sum_en_far {9*wire_scale}
xwire_en_far sum_en_far vss cparasitic C={3.75f*wire_scale}
xwire_op_near sum_op vss cparasitic C={3.75f*wire_scale}
rwire_op sum_op sum_op_far {9*wire_scale}
xwire_op_far sum_op_far vss cparasitic C={3.75f*wire_scale}
xwire_on_near sum_on vss cparasitic C={3.75f*wire_scale}
rwire_on sum_on sum_on_far {9*wire_scale}
xwire_on_far sum_on_far vss cparasitic C={3.75f*wire_scale}

* ERROR LATCHES
* even decides on the rising ckp edge, so it tracks while ckn is high
xerre sum_ep_far sum_en_far ckn ckp ee_p ee_n itr_eep itr_een idlev_e vcas_out vbn vcc vss cml_latch
xerro sum_op_far sum_on_far ckp ckn eo_p eo_n itr_eop itr_eon idlev_o vcas_out vbn vcc vss cml_latch

* DACS
xdac h1_0 h1_1 h1_2 h1_3 h1_4 trim_de_0 trim_de_1 trim_de_2 trim_de_3 trim_de_4 trim_de_5 trim_do_0
+ trim_do_1 trim_do_2 trim_do_3 trim_do_4 trim_do_5 trim_ee_0 trim_ee_1 trim_ee_2 trim_ee_3
+ trim_ee_4 trim_ee_5 trim_eo_0 trim_eo_1 trim_eo_2 trim_eo_3 trim_eo_4 trim_eo_5 dlev_0 dlev_1
+ dlev_2 dlev_3 dlev_4 dlev_5 ih1_e ih1_o itr_dep itr_den itr_dop itr_don itr_eep itr_een itr_eop
+ itr_eon idlev_e idlev_o vgn vdd vss idac
.ends
