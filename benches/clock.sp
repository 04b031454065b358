clock: clk_rx driving the data and error latches, the 4 GHz demux stages, the retiming latches and both dividers

.include ../spice/rx_dfe.spice
.include ../spice/rx_demux.spice

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
xbias vbn vgn vterm vcc vdd vss bias

* CODES
* h1 and dlev at mid code, trims at zero
.param h10=0 h11=0 h12=0 h13=0 h14=1
.param dl0=0 dl1=0 dl2=0 dl3=0 dl4=0 dl5=1
vh0 h1_0 0 {vdd*h10}
vh1 h1_1 0 {vdd*h11}
vh2 h1_2 0 {vdd*h12}
vh3 h1_3 0 {vdd*h13}
vh4 h1_4 0 {vdd*h14}
vdl0 dlev_0 0 {vdd*dl0}
vdl1 dlev_1 0 {vdd*dl1}
vdl2 dlev_2 0 {vdd*dl2}
vdl3 dlev_3 0 {vdd*dl3}
vdl4 dlev_4 0 {vdd*dl4}
vdl5 dlev_5 0 {vdd*dl5}
vtz tz 0 0

* CTLE-LIKE DATA
* 0 1 1 0 1 0 0 1 at 16 Gb/s through the CTLE's output resistance
.param amp=0.11 tr=20p ui=62.5p
vsp sp 0 pwl(0 {vcc-0.25-amp} 62.5p {vcc-0.25-amp} 82.5p {vcc-0.25+amp} 187.5p {vcc-0.25+amp} 207.5p {vcc-0.25-amp} 250p {vcc-0.25-amp} 270p {vcc-0.25+amp} 312.5p {vcc-0.25+amp} 332.5p {vcc-0.25-amp} 437.5p {vcc-0.25-amp} 457.5p {vcc-0.25+amp} 500p {vcc-0.25+amp} 520p {vcc-0.25-amp}) r=0
vsn sn 0 pwl(0 {vcc-0.25+amp} 62.5p {vcc-0.25+amp} 82.5p {vcc-0.25-amp} 187.5p {vcc-0.25-amp} 207.5p {vcc-0.25+amp} 250p {vcc-0.25+amp} 270p {vcc-0.25-amp} 312.5p {vcc-0.25-amp} 332.5p {vcc-0.25+amp} 437.5p {vcc-0.25+amp} 457.5p {vcc-0.25-amp} 500p {vcc-0.25-amp} 520p {vcc-0.25+amp}) r=0
xrsp sp inp 0 rppd w=4e-6 l=2.04e-6 m=1 b=0
xrsn sn inn 0 rppd w=4e-6 l=2.04e-6 m=1 b=0

* BENCH CLOCK
* 8 GHz, 200 mV a side behind 50 ohm, AC-coupled on the board. It starts at a crossing, so
* the operating point leaves no differential charge on the coupling capacitors.
vcp cs_p 0 pwl(0 0 7.5p 0.2 55p 0.2 70p -0.2 117.5p -0.2 132.5p 0.2) r=7.5p
vcn cs_n 0 pwl(0 0 7.5p -0.2 55p -0.2 70p 0.2 117.5p 0.2 132.5p -0.2) r=7.5p
rcp cs_p cr_p 50
rcn cs_n cr_n 50
ccp cr_p clkp 100n
ccn cr_n clkn 100n

* RESET
.param rst=1
vrst rstn 0 {vdd*rst}

* DUT AND ITS LOADS
xdfe inp inn clkp clkn de_p de_n do_p do_n ee_p ee_n eo_p eo_n ckp ckn sum_ep sum_en sum_op sum_on
+ h1_0 h1_1 h1_2 h1_3 h1_4
+ tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz
+ dlev_0 dlev_1 dlev_2 dlev_3 dlev_4 dlev_5 vbn vgn vcc vdd vss rx_dfe
xdmx de_p de_n do_p do_n ee_p ee_n eo_p eo_n ckp ckn rstn b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n
+ b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n ck2_p ck2_n err_e_p err_e_n err_o_p err_o_n
+ vbn vgn vcc vdd vss rx_demux

* C2C INPUT PAIRS ON THE 2 GHZ OUTPUTS
.subckt c2c_in ip in vbn vcc
xq1 vcc ip e 0 npn13G2 Nx=1
xq2 vcc in e 0 npn13G2 Nx=1
xqt e vbn r 0 npn13G2 Nx=1
xrt r 0 0 rppd w=1e-6 l=1.2e-6 m=1 b=0
.ends
xlb0 b0_p b0_n vbn vcc c2c_in
xlb1 b1_p b1_n vbn vcc c2c_in
xlb2 b2_p b2_n vbn vcc c2c_in
xlb3 b3_p b3_n vbn vcc c2c_in
xlb4 b4_p b4_n vbn vcc c2c_in
xlb5 b5_p b5_n vbn vcc c2c_in
xlb6 b6_p b6_n vbn vcc c2c_in
xlb7 b7_p b7_n vbn vcc c2c_in
xlck2 ck2_p ck2_n vbn vcc c2c_in
xlee err_e_p err_e_n vbn vcc c2c_in
xleo err_o_p err_o_n vbn vcc c2c_in

.control
tran 0.5p 1.5n

* CLOCK AT THE LATCHES
let cm = (v(ckp) + v(ckn)) / 2
let ck = v(ckp) - v(ckn)
meas tran cm_avg avg cm from=0.75n to=1.5n
meas tran ck_max max ck from=0.75n to=1.5n
meas tran ck_min min ck from=0.75n to=1.5n
let b1 = (v(xdfe.xclk.b1p) + v(xdfe.xclk.b1n)) / 2
meas tran b1_avg avg b1 from=0.75n to=1.5n
meas tran vcc_avg avg v(vcc) from=0.75n to=1.5n
let clock_cm_v = cm_avg
let clock_below_vcc_v = vcc_avg - cm_avg
let clock_swing_mv = (ck_max - ck_min) * 250
let b1_cm_v = b1_avg

* FORWARD BASE-COLLECTOR OF THE CLK_RX PAIRS
let vbc_q1 = v(clkp) - v(xdfe.xclk.b1n)
let vbc_q2 = v(clkn) - v(xdfe.xclk.b1p)
let vbc_q4 = v(xdfe.xclk.b1p) - v(ckn)
let vbc_q5 = v(xdfe.xclk.b1n) - v(ckp)
meas tran q1_max max vbc_q1 from=0.75n to=1.5n
meas tran q2_max max vbc_q2 from=0.75n to=1.5n
meas tran q4_max max vbc_q4 from=0.75n to=1.5n
meas tran q5_max max vbc_q5 from=0.75n to=1.5n
let stage1_vbc_v = q1_max
if q2_max > q1_max
  let stage1_vbc_v = q2_max
end
let stage2_vbc_v = q4_max
if q5_max > q4_max
  let stage2_vbc_v = q5_max
end

* TAIL VCE, LOWEST IN THE RUN
* The lowest Vce of a tail comes at the crossing of the clock on its pair.
let t1_min_vce = v(xdfe.xclk.b1e) - v(xdfe.xclk.te1)
meas tran t1_min min t1_min_vce from=0.75n to=1.5n
let t2_min_vce = v(xdfe.xclk.b2e) - v(xdfe.xclk.te2)
meas tran t2_min min t2_min_vce from=0.75n to=1.5n
let d8m_min_vce = v(xdmx.xdiv8.m_tail) - v(xdmx.xdiv8.m_te)
meas tran d8m_min min d8m_min_vce from=0.75n to=1.5n
let d8s_min_vce = v(xdmx.xdiv8.s_tail) - v(xdmx.xdiv8.s_te)
meas tran d8s_min min d8s_min_vce from=0.75n to=1.5n
let d4m_min_vce = v(xdmx.xdiv4.m_tail) - v(xdmx.xdiv4.m_te)
meas tran d4m_min min d4m_min_vce from=0.75n to=1.5n
let d4s_min_vce = v(xdmx.xdiv4.s_tail) - v(xdmx.xdiv4.s_te)
meas tran d4s_min min d4s_min_vce from=0.75n to=1.5n
let rx_tail_vce_v = t1_min
if t2_min < t1_min
  let rx_tail_vce_v = t2_min
end
let div_tail_vce_v = d8m_min
if d8s_min < div_tail_vce_v
  let div_tail_vce_v = d8s_min
end
if d4m_min < div_tail_vce_v
  let div_tail_vce_v = d4m_min
end
if d4s_min < div_tail_vce_v
  let div_tail_vce_v = d4s_min
end
print clock_cm_v clock_below_vcc_v clock_swing_mv b1_cm_v stage1_vbc_v stage2_vbc_v rx_tail_vce_v div_tail_vce_v
.endc
.end
