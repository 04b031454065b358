.subckt rx_demux de_p de_n do_p do_n ee_p ee_n eo_p eo_n ckp ckn rstn b0_p b0_n b1_p b1_n b2_p b2_n
+ b3_p b3_n b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n ck2_p ck2_n err_e_p err_e_n err_o_p err_o_n
+ vbn vgn vcc vdd vss

* DIVIDERS
* c4m toggles on the falling 8 GHz edge and clocks the even side, c4s on the rising one for the odd side
xdiv8 ckp ckn rstn c4m_p c4m_n c4s_p c4s_n k8_p k8_n vbn vcc vss div2
xdiv4 c4m_p c4m_n rstn c2m_p c2m_n c2s_p c2s_n ck2_p ck2_n vbn vcc vss div2

* 4 GHZ STAGES
xde de_p de_n ckp ckn c4m_p c4m_n e0_p e0_n e1_p e1_n vbn vcc vss demux2
xdo do_p do_n ckn ckp c4s_p c4s_n o0_p o0_n o1_p o1_n vbn vcc vss demux2

* 2 GHZ STAGES
* Outputs are named in bit order, so b0 to b7 hold eight consecutive bits after each rising ck2 edge.
xe0 e0_p e0_n c2m_p c2m_n b6_p b6_n b2_p b2_n vbn vcc vss demux2_2g
xe1 e1_p e1_n c2m_p c2m_n b4_p b4_n b0_p b0_n vbn vcc vss demux2_2g
xo0 o0_p o0_n c2m_p c2m_n b7_p b7_n b3_p b3_n vbn vcc vss demux2_2g
xo1 o1_p o1_n c2m_p c2m_n b5_p b5_n b1_p b1_n vbn vcc vss demux2_2g

* ERROR RETIMING
* The odd middle latch closes on c4s falling, so err_o pairs with b7 and err_e with b6.
xre ee_p ee_n ckp ckn c2s_p c2s_n c2m_p c2m_n err_e_p err_e_n vbn vcc vss err_retime
xro eo_p eo_n ckn ckp c4s_n c4s_p c2m_p c2m_n err_o_p err_o_n vbn vcc vss err_retime
.ends
