.subckt rx_lane padp padn clkp clkn rstn vga_k_0 vga_k_1 vga_k_2 vga_k_3 vga_k_4 vga_k_5 att
+ ctle_c_0 ctle_c_1 ctle_c_2 mute h1_0 h1_1 h1_2 h1_3 h1_4 trim_de_0 trim_de_1 trim_de_2 trim_de_3
+ trim_de_4 trim_de_5 trim_do_0 trim_do_1 trim_do_2 trim_do_3 trim_do_4 trim_do_5 trim_ee_0
+ trim_ee_1 trim_ee_2 trim_ee_3 trim_ee_4 trim_ee_5 trim_eo_0 trim_eo_1 trim_eo_2 trim_eo_3
+ trim_eo_4 trim_eo_5 dlev_0 dlev_1 dlev_2 dlev_3 dlev_4 dlev_5 b0 b1 b2 b3 b4 b5 b6 b7 err_e err_o
+ ck2 q0 q1 q2 q3 q4 q5 q6 q7 eq_e eq_o clk250 sum_ep sum_en sum_op sum_on ckp ckn vterm vcc_afe
+ vcc_dfe vcc_dmx vcc_c2c vdd vdd_tree vss

* BIAS
xbias vbn vgn vterm vcc_afe vdd vss bias

* ANALOG FRONT END
xafe padp padn vga_k_0 vga_k_1 vga_k_2 vga_k_3 vga_k_4 vga_k_5 att ctle_c_0 ctle_c_1 ctle_c_2 mute
+ ctle_p ctle_n vterm vbn vgn vcc_afe vdd vss rx_afe

* CTLE TO SUMMERS
* about 300 um of wire a side across to the DFE
xwire_cp ctle_p vss cparasitic C=30f
xwire_cn ctle_n vss cparasitic C=30f

* DFE, ERROR LATCHES AND CLOCK RECEIVER
xdfe ctle_p ctle_n clkp clkn de_p de_n do_p do_n ee_p ee_n eo_p eo_n ckp ckn sum_ep sum_en sum_op
+ sum_on h1_0 h1_1 h1_2 h1_3 h1_4 trim_de_0 trim_de_1 trim_de_2 trim_de_3 trim_de_4 trim_de_5
+ trim_do_0 trim_do_1 trim_do_2 trim_do_3 trim_do_4 trim_do_5 trim_ee_0 trim_ee_1 trim_ee_2
+ trim_ee_3 trim_ee_4 trim_ee_5 trim_eo_0 trim_eo_1 trim_eo_2 trim_eo_3 trim_eo_4 trim_eo_5 dlev_0
+ dlev_1 dlev_2 dlev_3 dlev_4 dlev_5 vbn vgn vcc_dfe vdd vss rx_dfe

* CML DEMUX
xdmx de_p de_n do_p do_n ee_p ee_n eo_p eo_n ckp ckn rstn b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n
+ b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n ck2_p ck2_n err_e_p err_e_n err_o_p err_o_n vbn vgn
+ vcc_dmx vdd vss rx_demux

* CML TO CMOS
xc2c_b0 b0_p b0_n b0 vbn vgn vcc_c2c vdd vss c2c
xc2c_b1 b1_p b1_n b1 vbn vgn vcc_c2c vdd vss c2c
xc2c_b2 b2_p b2_n b2 vbn vgn vcc_c2c vdd vss c2c
xc2c_b3 b3_p b3_n b3 vbn vgn vcc_c2c vdd vss c2c
xc2c_b4 b4_p b4_n b4 vbn vgn vcc_c2c vdd vss c2c
xc2c_b5 b5_p b5_n b5 vbn vgn vcc_c2c vdd vss c2c
xc2c_b6 b6_p b6_n b6 vbn vgn vcc_c2c vdd vss c2c
xc2c_b7 b7_p b7_n b7 vbn vgn vcc_c2c vdd vss c2c
xc2c_ck2 ck2_p ck2_n ck2 vbn vgn vcc_c2c vdd vss c2c
xc2c_err_e err_e_p err_e_n err_e vbn vgn vcc_c2c vdd vss c2c
xc2c_err_o err_o_p err_o_n err_o vbn vgn vcc_c2c vdd vss c2c

* CLOCK TREE
* The dividers also clock the seven trees left out, whose clock pins and wire are lumped here.
xclktree ck2 rstn ck1g ck500m clk250 vdd vss rx_clktree
xload_ck1g ck1g vss cparasitic C=40f
xload_ck500m ck500m vss cparasitic C=60f
xload_clk250 clk250 vss cparasitic C=110f

* TREE OF BRANCH 0
* It has its own supply so that the lane bench can count it eight times.
xtree b0 ck1g ck500m clk250 q0 q1 q2 q3 q4 q5 q6 q7 vdd_tree vss rx_tree

* ERROR FLOPS
xerr_e err_e ck1g ck500m clk250 eq_e vdd vss rx_err
xerr_o err_o ck1g ck500m clk250 eq_o vdd vss rx_err

* TREE INPUTS OF BRANCHES 1 TO 7
* Their trees are left out to keep the lane short. Each c2c still drives the first
* demux stage's input gates and its wire, about 6 fF and 10 fF.
xload_b1 b1 vss cparasitic C=16f
xload_b2 b2 vss cparasitic C=16f
xload_b3 b3 vss cparasitic C=16f
xload_b4 b4 vss cparasitic C=16f
xload_b5 b5 vss cparasitic C=16f
xload_b6 b6 vss cparasitic C=16f
xload_b7 b7 vss cparasitic C=16f
.ends rx_lane
