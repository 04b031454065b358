dfe_timing: h1 loop of the half-rate DFE, latch clock-to-output plus summer settling

.include ../spice/rx_dfe.spice

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* BIAS
xbias vbn vgn vterm vcc vdd vss bias

* CODES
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

* CTLE-LIKE DATA SOURCE
* Bits 0 1 1 1 1 1 1 1 repeat every 500 ps. The even latch holds the 0 while the input
* moves to 1, so its output rises when the falling clock edge opens it.
.param amp=0.11 tr=20p ui=62.5p
vsp sp 0 pulse({vcc-0.25+amp} {vcc-0.25-amp} 100p {tr} {tr} {ui-tr} {8*ui})
vsn sn 0 pulse({vcc-0.25-amp} {vcc-0.25+amp} 100p {tr} {tr} {ui-tr} {8*ui})
xrsp sp inp 0 rppd w=4e-6 l=2.04e-6 m=1 b=0
xrsn sn inn 0 rppd w=4e-6 l=2.04e-6 m=1 b=0

* CLOCK
* 400 mVppd into 100 ohm, 50 ohm a side, AC-coupled
.param tck=127p
vcp cs_p 0 pulse(-0.2 0.2 {tck} 15p 15p {ui-15p} {2*ui})
vcn cs_n 0 pulse(0.2 -0.2 {tck} 15p 15p {ui-15p} {2*ui})
rcp cs_p cr_p 50
rcn cs_n cr_n 50
ccp cr_p clkp 3p
ccn cr_n clkn 3p

* DUT
xdfe inp inn clkp clkn de_p de_n do_p do_n ee_p ee_n eo_p eo_n ckp ckn sum_ep sum_en sum_op sum_on
+ h1_0 h1_1 h1_2 h1_3 h1_4
+ tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz
+ dlev_0 dlev_1 dlev_2 dlev_3 dlev_4 dlev_5 vbn vgn vcc vdd vss rx_dfe
vvss vss 0 0

* DEMUX INPUT REPLICAS
.subckt dmx_in ip in vbn vcc
xq1 c1 ip e 0 npn13G2 Nx=1
xq2 c2 in e 0 npn13G2 Nx=1
xq3 e vbn et 0 npn13G2 Nx=2
xr3 et 0 0 rppd w=1e-6 l=0.5e-6 m=2 b=0
xr1 vcc c1 0 rppd w=4e-6 l=1.27e-6 m=1 b=0
xr2 vcc c2 0 rppd w=4e-6 l=1.27e-6 m=1 b=0
cwp ip 0 20f
cwn in 0 20f
.ends
xlde de_p de_n vbn vcc dmx_in
xldo do_p do_n vbn vcc dmx_in
xlee ee_p ee_n vbn vcc dmx_in
xleo eo_p eo_n vbn vcc dmx_in

* CLOCK LOAD
* two latch clock pairs and the divider input, 1 mA each, plus wire
xlc1 ckp ckn vbn vcc dmx_in
xlc2 ckp ckn vbn vcc dmx_in
xlc3 ckp ckn vbn vcc dmx_in
cwcp ckp 0 80f
cwcn ckn 0 80f

.control
* The h1 step is taken as the difference of the odd summer output with h1 on and with
* h1 steered off, because the input is still settling when the even latch opens.
tran 0.2p 1.4n
linearize v(ckp) v(ckn) v(de_p) v(de_n) v(sum_op) v(sum_on) v(xdfe.xcore.lc_e) v(xdfe.xerre.lc)
set with_h1 = $curplot
alterparam h14=0
reset
tran 0.2p 1.4n
linearize v(sum_op) v(sum_on)
set without_h1 = $curplot
setplot $with_h1
let ck = v(ckp) - v(ckn)
let de = v(de_p) - v(de_n)
let h1 = v(sum_op) - v(sum_on) - {$without_h1}.v(sum_op) + {$without_h1}.v(sum_on)

* EVEN LATCH OPENING EDGE
meas tran t_open when ck=0 fall=1 from=1.15n
meas tran t_q when de=0 rise=1 from=$&t_open
* The step ends at minus its start, because the odd latch kicks the summer back when it
* opens 62.5 ps after this edge and the settled value is never seen undisturbed.
meas tran h1_start find h1 at=$&t_open
let h1_end = -h1_start
let h1_90 = h1_start + 0.9 * (h1_end - h1_start)
meas tran t_90 when h1=$&h1_90 cross=1 from=$&t_open

let clk_to_q_ps = (t_q - t_open) * 1e12
let settle_ps = (t_90 - t_q) * 1e12
let slack_ps = 62.5 - (t_90 - t_open) * 1e12
let h1_step_mv = (h1_end - h1_start) * 1e3
print clk_to_q_ps settle_ps slack_ps h1_step_mv

* TAIL HEADROOM
let tail_data = v(xdfe.xcore.lc_e)
let tail_error = v(xdfe.xerre.lc)
meas tran data_tail_min min tail_data from=1n
meas tran error_tail_min min tail_error from=1n
let tail_min_v = (data_tail_min + error_tail_min - abs(data_tail_min - error_tail_min)) / 2
print tail_min_v
.endc
.end
