dfe_timing: h1 loop of the half-rate DFE, latch clock-to-output plus summer settling, and dfe_core headroom

.include ../spice/rx_dfe.spice

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0

* BIAS
xbias vbn vgn vterm vcc vdd vss bias

* CODES
* h1 code in binary with h1_0 as LSB. The lane runs at code 8, and 31 is full scale.
.param code=0
vh0 h1_0 0 {vdd*(code-2*floor(code/2))}
vh1 h1_1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vh2 h1_2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vh3 h1_3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vh4 h1_4 0 {vdd*floor(code/16)}
vdl0 dlev_0 0 0
vdl1 dlev_1 0 0
vdl2 dlev_2 0 0
vdl3 dlev_3 0 0
vdl4 dlev_4 0 0
vdl5 dlev_5 0 {vdd}
vtz tz 0 0

* CTLE-LIKE DATA SOURCE
* In the transparent-path runs, bits 0 1 1 1 1 1 1 1 repeat every 500 ps. The even latch
* holds the 0 while the input moves to 1, so its output rises when the falling clock edge
* opens it. The marginal-case pattern below is added in series.
.param amp=0.11 tr=20p ui=62.5p
vsp spt 0 pulse({vcc-0.25+amp} {vcc-0.25-amp} 100p {tr} {tr} {ui-tr} {8*ui})
vsn snt 0 pulse({vcc-0.25-amp} {vcc-0.25+amp} 100p {tr} {tr} {ui-tr} {8*ui})
esp sp spt dm 0 0.5
esn sn snt dm 0 -0.5

* MARGINAL-CASE DATA
* Differential levels of 16 bits that repeat every 1 ns, zero in the transparent-path runs:
* six ones, the searched zero, a one, six zeros, the searched one and a zero. Each searched bit
* follows a run of the other sign, so the summer approaches its decided level from the other
* side, and the odd bit after it arrives during the hold with the other sign again.
.param sure=0 one=0 zero=0
vdm dm 0 pwl(0 {-sure} 20p {sure} 375p {sure} 395p {zero} 437.5p {zero} 457.5p {sure}
+ 500p {sure} 520p {-sure} 875p {-sure} 895p {one} 937.5p {one} 957.5p {-sure} 1000p {-sure})
+ r=0 td=100p
xrsp sp inp 0 rppd w=4e-6 l=2.04e-6 m=1 b=0
xrsn sn inn 0 rppd w=4e-6 l=2.04e-6 m=1 b=0
xwire_p inp vss cparasitic C=30f
xwire_n inn vss cparasitic C=30f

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

* THERMAL START
* The npn13G2 self-heats with a 4.9 ns thermal time constant. An operating point with a fixed
* input and a still clock leaves the on side of every pair 2 to 3 K hotter than its partner,
* which a run of a few nanoseconds keeps, and which the lane's PRBS7 and running clock never
* produce (note "Data latch sensitivity in the bit stream", section on its cause). Every run
* therefore starts the thermal nodes of each switching pair of dfe_core at the pair's mean in
* its own operating point, as a balanced bit stream and a running clock leave them; `.ic` holds
* them there during the operating point and lets go at t=0. The trim cascodes and the tails
* carry static currents and keep their own temperatures.
.param tb0=0 tb1=0 tb2=0 tb3=0 tb4=0 tb5=0 tb6=0 tb7=0 tb8=0 tb9=0
.ic v(xdfe.xcore.xq1.t)={tb0} v(xdfe.xcore.xq3.t)={tb0} v(xdfe.xcore.xq2.t)={tb0}
+ v(xdfe.xcore.xq4.t)={tb0} v(xdfe.xcore.xq18.t)={tb1} v(xdfe.xcore.xq20.t)={tb1}
+ v(xdfe.xcore.xq19.t)={tb1} v(xdfe.xcore.xq21.t)={tb1} v(xdfe.xcore.xq6.t)={tb2}
+ v(xdfe.xcore.xq7.t)={tb2} v(xdfe.xcore.xq41.t)={tb2} v(xdfe.xcore.xq42.t)={tb2}
+ v(xdfe.xcore.xq23.t)={tb3} v(xdfe.xcore.xq24.t)={tb3} v(xdfe.xcore.xq49.t)={tb3}
+ v(xdfe.xcore.xq50.t)={tb3} v(xdfe.xcore.xq9.t)={tb4} v(xdfe.xcore.xq10.t)={tb4}
+ v(xdfe.xcore.xq39.t)={tb4} v(xdfe.xcore.xq40.t)={tb4} v(xdfe.xcore.xq26.t)={tb5}
+ v(xdfe.xcore.xq27.t)={tb5} v(xdfe.xcore.xq47.t)={tb5} v(xdfe.xcore.xq48.t)={tb5}
+ v(xdfe.xcore.xq12.t)={tb6} v(xdfe.xcore.xq13.t)={tb6} v(xdfe.xcore.xq37.t)={tb6}
+ v(xdfe.xcore.xq38.t)={tb6} v(xdfe.xcore.xq14.t)={tb7} v(xdfe.xcore.xq15.t)={tb7}
+ v(xdfe.xcore.xq35.t)={tb7} v(xdfe.xcore.xq36.t)={tb7} v(xdfe.xcore.xq29.t)={tb8}
+ v(xdfe.xcore.xq30.t)={tb8} v(xdfe.xcore.xq45.t)={tb8} v(xdfe.xcore.xq46.t)={tb8}
+ v(xdfe.xcore.xq31.t)={tb9} v(xdfe.xcore.xq32.t)={tb9} v(xdfe.xcore.xq43.t)={tb9}
+ v(xdfe.xcore.xq44.t)={tb9}

* DEMUX INPUTS
* The stages of rx_demux that load the DFE outputs and the clock, wired as in the lane: both
* dividers, both 4 GHz demux stages and both error retimers. The 2 GHz stages are left out.
vrstn rstn 0 {vdd}
xdiv8 ckp ckn rstn c4m_p c4m_n c4s_p c4s_n k8_p k8_n vbn vcc vss div2
xdiv4 c4m_p c4m_n rstn c2m_p c2m_n c2s_p c2s_n ck2_p ck2_n vbn vcc vss div2
xde de_p de_n ckp ckn c4m_p c4m_n e0_p e0_n e1_p e1_n vbn vcc vss demux2
xdo do_p do_n ckn ckp c4s_p c4s_n o0_p o0_n o1_p o1_n vbn vcc vss demux2
xre ee_p ee_n ckp ckn c2s_p c2s_n c2m_p c2m_n err_e_p err_e_n vbn vcc vss err_retime
xro eo_p eo_n ckn ckp c4s_n c4s_p c2m_p c2m_n err_o_p err_o_n vbn vcc vss err_retime

.control
set num_threads=1

* REFERENCE
* The h1 waveform is the odd summer output less its value with the h1 DAC at code 0, so
* the data and the kickback of the odd latch cancel.
* thermal start: each switching pair at its mean (THERMAL START)
op
let tb0 = (v(xdfe.xcore.xq1.t) + v(xdfe.xcore.xq3.t) + v(xdfe.xcore.xq2.t) + v(xdfe.xcore.xq4.t)) / 4
let tb1 = (v(xdfe.xcore.xq18.t) + v(xdfe.xcore.xq20.t) + v(xdfe.xcore.xq19.t) + v(xdfe.xcore.xq21.t)) / 4
let tb2 = (v(xdfe.xcore.xq6.t) + v(xdfe.xcore.xq7.t) + v(xdfe.xcore.xq41.t) + v(xdfe.xcore.xq42.t)) / 4
let tb3 = (v(xdfe.xcore.xq23.t) + v(xdfe.xcore.xq24.t) + v(xdfe.xcore.xq49.t) + v(xdfe.xcore.xq50.t)) / 4
let tb4 = (v(xdfe.xcore.xq9.t) + v(xdfe.xcore.xq10.t) + v(xdfe.xcore.xq39.t) + v(xdfe.xcore.xq40.t)) / 4
let tb5 = (v(xdfe.xcore.xq26.t) + v(xdfe.xcore.xq27.t) + v(xdfe.xcore.xq47.t) + v(xdfe.xcore.xq48.t)) / 4
let tb6 = (v(xdfe.xcore.xq12.t) + v(xdfe.xcore.xq13.t) + v(xdfe.xcore.xq37.t) + v(xdfe.xcore.xq38.t)) / 4
let tb7 = (v(xdfe.xcore.xq14.t) + v(xdfe.xcore.xq15.t) + v(xdfe.xcore.xq35.t) + v(xdfe.xcore.xq36.t)) / 4
let tb8 = (v(xdfe.xcore.xq29.t) + v(xdfe.xcore.xq30.t) + v(xdfe.xcore.xq45.t) + v(xdfe.xcore.xq46.t)) / 4
let tb9 = (v(xdfe.xcore.xq31.t) + v(xdfe.xcore.xq32.t) + v(xdfe.xcore.xq43.t) + v(xdfe.xcore.xq44.t)) / 4
alterparam tb0 = $&tb0
alterparam tb1 = $&tb1
alterparam tb2 = $&tb2
alterparam tb3 = $&tb3
alterparam tb4 = $&tb4
alterparam tb5 = $&tb5
alterparam tb6 = $&tb6
alterparam tb7 = $&tb7
alterparam tb8 = $&tb8
alterparam tb9 = $&tb9
reset
tran 0.2p 1.4n
linearize v(sum_op) v(sum_on)
set reference = $curplot

set failed = 0
set h1_full_mv = 80
foreach code 8 31
  alterparam code = $code
  reset
  * thermal start: each switching pair at its mean (THERMAL START)
  op
  let tb0 = (v(xdfe.xcore.xq1.t) + v(xdfe.xcore.xq3.t) + v(xdfe.xcore.xq2.t) + v(xdfe.xcore.xq4.t)) / 4
  let tb1 = (v(xdfe.xcore.xq18.t) + v(xdfe.xcore.xq20.t) + v(xdfe.xcore.xq19.t) + v(xdfe.xcore.xq21.t)) / 4
  let tb2 = (v(xdfe.xcore.xq6.t) + v(xdfe.xcore.xq7.t) + v(xdfe.xcore.xq41.t) + v(xdfe.xcore.xq42.t)) / 4
  let tb3 = (v(xdfe.xcore.xq23.t) + v(xdfe.xcore.xq24.t) + v(xdfe.xcore.xq49.t) + v(xdfe.xcore.xq50.t)) / 4
  let tb4 = (v(xdfe.xcore.xq9.t) + v(xdfe.xcore.xq10.t) + v(xdfe.xcore.xq39.t) + v(xdfe.xcore.xq40.t)) / 4
  let tb5 = (v(xdfe.xcore.xq26.t) + v(xdfe.xcore.xq27.t) + v(xdfe.xcore.xq47.t) + v(xdfe.xcore.xq48.t)) / 4
  let tb6 = (v(xdfe.xcore.xq12.t) + v(xdfe.xcore.xq13.t) + v(xdfe.xcore.xq37.t) + v(xdfe.xcore.xq38.t)) / 4
  let tb7 = (v(xdfe.xcore.xq14.t) + v(xdfe.xcore.xq15.t) + v(xdfe.xcore.xq35.t) + v(xdfe.xcore.xq36.t)) / 4
  let tb8 = (v(xdfe.xcore.xq29.t) + v(xdfe.xcore.xq30.t) + v(xdfe.xcore.xq45.t) + v(xdfe.xcore.xq46.t)) / 4
  let tb9 = (v(xdfe.xcore.xq31.t) + v(xdfe.xcore.xq32.t) + v(xdfe.xcore.xq43.t) + v(xdfe.xcore.xq44.t)) / 4
  alterparam tb0 = $&tb0
  alterparam tb1 = $&tb1
  alterparam tb2 = $&tb2
  alterparam tb3 = $&tb3
  alterparam tb4 = $&tb4
  alterparam tb5 = $&tb5
  alterparam tb6 = $&tb6
  alterparam tb7 = $&tb7
  alterparam tb8 = $&tb8
  alterparam tb9 = $&tb9
  reset
  tran 0.2p 1.4n

  * HEADROOM OF DFE_CORE
  * every distinct collector-emitter and base-collector pair, over the whole run
  let vce_each = vector(30)
  let vce_each[0] = vecmax(v(sum_en) - v(xdfe.xcore.se_ea))
  let vce_each[1] = vecmax(v(sum_ep) - v(xdfe.xcore.se_eb))
  let vce_each[2] = vecmax(v(xdfe.xcore.st_e) - v(xdfe.xcore.te_se))
  let vce_each[3] = vecmax(v(sum_ep) - v(xdfe.xcore.h1_e))
  let vce_each[4] = vecmax(v(sum_en) - v(xdfe.xcore.h1_e))
  let vce_each[5] = vecmax(v(xdfe.xcore.h1_e) - v(xdfe.ih1_e))
  let vce_each[6] = vecmax(v(xdfe.xcore.lt_e) - v(xdfe.xcore.lc_e))
  let vce_each[7] = vecmax(v(xdfe.xcore.lh_e) - v(xdfe.xcore.lc_e))
  let vce_each[8] = vecmax(v(xdfe.xcore.lc_e) - v(xdfe.xcore.te_le))
  let vce_each[9] = vecmax(v(de_n) - v(xdfe.xcore.lt_e))
  let vce_each[10] = vecmax(v(de_p) - v(xdfe.xcore.lt_e))
  let vce_each[11] = vecmax(v(de_n) - v(xdfe.xcore.lh_e))
  let vce_each[12] = vecmax(v(de_p) - v(xdfe.xcore.lh_e))
  let vce_each[13] = vecmax(v(de_p) - v(xdfe.itr_dep))
  let vce_each[14] = vecmax(v(de_n) - v(xdfe.itr_den))
  let vce_each[15] = vecmax(v(sum_on) - v(xdfe.xcore.se_oa))
  let vce_each[16] = vecmax(v(sum_op) - v(xdfe.xcore.se_ob))
  let vce_each[17] = vecmax(v(xdfe.xcore.st_o) - v(xdfe.xcore.te_so))
  let vce_each[18] = vecmax(v(sum_op) - v(xdfe.xcore.h1_o))
  let vce_each[19] = vecmax(v(sum_on) - v(xdfe.xcore.h1_o))
  let vce_each[20] = vecmax(v(xdfe.xcore.h1_o) - v(xdfe.ih1_o))
  let vce_each[21] = vecmax(v(xdfe.xcore.lt_o) - v(xdfe.xcore.lc_o))
  let vce_each[22] = vecmax(v(xdfe.xcore.lh_o) - v(xdfe.xcore.lc_o))
  let vce_each[23] = vecmax(v(xdfe.xcore.lc_o) - v(xdfe.xcore.te_lo))
  let vce_each[24] = vecmax(v(do_n) - v(xdfe.xcore.lt_o))
  let vce_each[25] = vecmax(v(do_p) - v(xdfe.xcore.lt_o))
  let vce_each[26] = vecmax(v(do_n) - v(xdfe.xcore.lh_o))
  let vce_each[27] = vecmax(v(do_p) - v(xdfe.xcore.lh_o))
  let vce_each[28] = vecmax(v(do_p) - v(xdfe.itr_dop))
  let vce_each[29] = vecmax(v(do_n) - v(xdfe.itr_don))
  let vce_run = vecmax(vce_each)

  let vbc_each = vector(30)
  let vbc_each[0] = vecmax(v(inp) - v(sum_en))
  let vbc_each[1] = vecmax(v(inn) - v(sum_ep))
  let vbc_each[2] = vecmax(v(vbn) - v(xdfe.xcore.st_e))
  let vbc_each[3] = vecmax(v(xdfe.xcore.do_p_far) - v(sum_ep))
  let vbc_each[4] = vecmax(v(xdfe.xcore.do_n_far) - v(sum_en))
  let vbc_each[5] = vecmax(v(xdfe.vcas) - v(xdfe.xcore.h1_e))
  let vbc_each[6] = vecmax(v(ckn) - v(xdfe.xcore.lt_e))
  let vbc_each[7] = vecmax(v(ckp) - v(xdfe.xcore.lh_e))
  let vbc_each[8] = vecmax(v(vbn) - v(xdfe.xcore.lc_e))
  let vbc_each[9] = vecmax(v(sum_ep) - v(de_n))
  let vbc_each[10] = vecmax(v(sum_en) - v(de_p))
  let vbc_each[11] = vecmax(v(de_p) - v(de_n))
  let vbc_each[12] = vecmax(v(de_n) - v(de_p))
  let vbc_each[13] = vecmax(v(xdfe.vcas_out) - v(de_p))
  let vbc_each[14] = vecmax(v(xdfe.vcas_out) - v(de_n))
  let vbc_each[15] = vecmax(v(inp) - v(sum_on))
  let vbc_each[16] = vecmax(v(inn) - v(sum_op))
  let vbc_each[17] = vecmax(v(vbn) - v(xdfe.xcore.st_o))
  let vbc_each[18] = vecmax(v(xdfe.xcore.de_p_far) - v(sum_op))
  let vbc_each[19] = vecmax(v(xdfe.xcore.de_n_far) - v(sum_on))
  let vbc_each[20] = vecmax(v(xdfe.vcas) - v(xdfe.xcore.h1_o))
  let vbc_each[21] = vecmax(v(ckp) - v(xdfe.xcore.lt_o))
  let vbc_each[22] = vecmax(v(ckn) - v(xdfe.xcore.lh_o))
  let vbc_each[23] = vecmax(v(vbn) - v(xdfe.xcore.lc_o))
  let vbc_each[24] = vecmax(v(sum_op) - v(do_n))
  let vbc_each[25] = vecmax(v(sum_on) - v(do_p))
  let vbc_each[26] = vecmax(v(do_p) - v(do_n))
  let vbc_each[27] = vecmax(v(do_n) - v(do_p))
  let vbc_each[28] = vecmax(v(xdfe.vcas_out) - v(do_p))
  let vbc_each[29] = vecmax(v(xdfe.vcas_out) - v(do_n))
  let vbc_run = vecmax(vbc_each)
  * for the log: pair by pair, in the order of the lines above
  print vce_each vbc_each

  let summer_tail = vecmin(v(xdfe.xcore.st_e) - v(xdfe.xcore.te_se))
  let summer_tail_o = vecmin(v(xdfe.xcore.st_o) - v(xdfe.xcore.te_so))
  let cascode = vecmin(v(xdfe.xcore.h1_e) - v(xdfe.ih1_e))
  let cascode_o = vecmin(v(xdfe.xcore.h1_o) - v(xdfe.ih1_o))
  let summer_tail_run = summer_tail - (summer_tail - summer_tail_o) * (summer_tail_o lt summer_tail)
  let cascode_run = cascode - (cascode - cascode_o) * (cascode_o lt cascode)
  set vce_now = $&vce_run
  set vbc_now = $&vbc_run
  set summer_now = $&summer_tail_run
  set cascode_now = $&cascode_run

  * TIMING
  linearize v(ckp) v(ckn) v(de_p) v(de_n) v(sum_op) v(sum_on) v(xdfe.xcore.lc_e) v(xdfe.xcore.te_le) v(xdfe.xcore.lc_o) v(xdfe.xcore.te_lo)
  let ck = v(ckp) - v(ckn)
  let de = v(de_p) - v(de_n)
  let h1 = v(sum_op) - v(sum_on) - {$reference}.v(sum_op) + {$reference}.v(sum_on)
  let vce_even = v(xdfe.xcore.lc_e) - v(xdfe.xcore.te_le)
  let vce_odd = v(xdfe.xcore.lc_o) - v(xdfe.xcore.te_lo)

  * A failed meas keeps the value it is given here, which no result can take.
  let t_open = -1e3
  let t_q = -1e3
  let t_cross = -1e3
  let t_90 = -1e3
  let h1_settled = -1e3
  meas tran t_open when ck=0 fall=1 from=1.15n
  meas tran t_cross when ck=0 rise=1 from=$&t_open
  meas tran t_q when de=0 rise=1 from=$&t_open

  * The settled h1 is the mean over two clock periods in which de has held 1, ending at
  * the previous opening edge of the even latch, after which it falls to 0.
  let settled_from = t_open - 375e-12
  let settled_to = t_open - 125e-12
  meas tran h1_settled avg h1 from=$&settled_from to=$&settled_to
  meas tran h1_start find h1 at=$&t_open
  let h1_90 = h1_start + 0.9 * (h1_settled - h1_start)
  meas tran t_90 when h1=$&h1_90 cross=1 from=$&t_open

  meas tran vce_e_open find vce_even at=$&t_open
  meas tran vce_o_open find vce_odd at=$&t_open
  meas tran vce_e_cross find vce_even at=$&t_cross
  meas tran vce_o_cross find vce_odd at=$&t_cross
  let tail_each = vector(4)
  let tail_each[0] = vce_e_open
  let tail_each[1] = vce_o_open
  let tail_each[2] = vce_e_cross
  let tail_each[3] = vce_o_cross
  let tail_run = vecmin(tail_each)

  let check = vector(5)
  let check[0] = t_open
  let check[1] = t_cross
  let check[2] = t_q
  let check[3] = t_90
  let check[4] = h1_settled
  if vecmin(check) lt -999
    echo "dfe_timing: a measurement failed at h1 code $code"
    set failed = 1
  else
    let clk_to_q_ps = (t_q - t_open) * 1e12
    let settle_ps = (t_90 - t_q) * 1e12
    let slack_code_ps = 62.5 - (t_90 - t_open) * 1e12
    let h1_mv = abs(h1_settled) * 1e3
    let h1_step_mv = abs(h1_settled - h1_start) * 1e3
    if $code eq 8
      echo "clk_to_q_code8_ps = $&clk_to_q_ps"
      echo "settle_code8_ps = $&settle_ps"
      echo "slack_code8_ps = $&slack_code_ps"
      echo "h1_code8_mv = $&h1_mv"
      echo "h1_step_code8_mv = $&h1_step_mv"
      set slack_a = $&slack_code_ps
      set tail_a = $&tail_run
      set vce_a = $vce_now
      set vbc_a = $vbc_now
      set summer_a = $summer_now
      set cascode_a = $cascode_now
    else
      echo "clk_to_q_full_ps = $&clk_to_q_ps"
      echo "settle_full_ps = $&settle_ps"
      echo "slack_full_ps = $&slack_code_ps"
      echo "h1_full_mv = $&h1_mv"
      set h1_full_mv = $&h1_mv
      echo "h1_step_full_mv = $&h1_step_mv"
      set slack_b = $&slack_code_ps
      set tail_b = $&tail_run
      set vce_b = $vce_now
      set vbc_b = $vbc_now
      set summer_b = $summer_now
      set cascode_b = $cascode_now
    end
  end
end

* MARGINAL CASE
* h1 at full scale on the 16-bit pattern. The searched one and zero are set so that the even
* summer holds +30 and -30 mV at the even latch's deciding edge (the rising ckp-ckn crossing),
* half the 60 mV eye. The first guess takes 0.85 of the odd summer's h1 and 0.66 of the searched
* level at that edge, as in trial runs at tt, and secant steps follow, four runs at most. The
* search stops within 1 mV, which moves the regeneration by about 3% of the latch's time
* constant.
alterparam code = 31
alterparam amp = 0
alterparam sure = 0.22
let guess = (0.85 * $h1_full_mv - 30) / 660
let guess_one = -guess
set one_x = $&guess_one
set zero_x = $&guess
set found = 0
set runs = 0
set marginal_failed = 0
repeat 4
  if $found eq 0
    if $marginal_failed eq 0
      alterparam one = $one_x
      alterparam zero = $zero_x
      reset
      * thermal start: each switching pair at its mean (THERMAL START)
      op
      let tb0 = (v(xdfe.xcore.xq1.t) + v(xdfe.xcore.xq3.t) + v(xdfe.xcore.xq2.t) + v(xdfe.xcore.xq4.t)) / 4
      let tb1 = (v(xdfe.xcore.xq18.t) + v(xdfe.xcore.xq20.t) + v(xdfe.xcore.xq19.t) + v(xdfe.xcore.xq21.t)) / 4
      let tb2 = (v(xdfe.xcore.xq6.t) + v(xdfe.xcore.xq7.t) + v(xdfe.xcore.xq41.t) + v(xdfe.xcore.xq42.t)) / 4
      let tb3 = (v(xdfe.xcore.xq23.t) + v(xdfe.xcore.xq24.t) + v(xdfe.xcore.xq49.t) + v(xdfe.xcore.xq50.t)) / 4
      let tb4 = (v(xdfe.xcore.xq9.t) + v(xdfe.xcore.xq10.t) + v(xdfe.xcore.xq39.t) + v(xdfe.xcore.xq40.t)) / 4
      let tb5 = (v(xdfe.xcore.xq26.t) + v(xdfe.xcore.xq27.t) + v(xdfe.xcore.xq47.t) + v(xdfe.xcore.xq48.t)) / 4
      let tb6 = (v(xdfe.xcore.xq12.t) + v(xdfe.xcore.xq13.t) + v(xdfe.xcore.xq37.t) + v(xdfe.xcore.xq38.t)) / 4
      let tb7 = (v(xdfe.xcore.xq14.t) + v(xdfe.xcore.xq15.t) + v(xdfe.xcore.xq35.t) + v(xdfe.xcore.xq36.t)) / 4
      let tb8 = (v(xdfe.xcore.xq29.t) + v(xdfe.xcore.xq30.t) + v(xdfe.xcore.xq45.t) + v(xdfe.xcore.xq46.t)) / 4
      let tb9 = (v(xdfe.xcore.xq31.t) + v(xdfe.xcore.xq32.t) + v(xdfe.xcore.xq43.t) + v(xdfe.xcore.xq44.t)) / 4
      alterparam tb0 = $&tb0
      alterparam tb1 = $&tb1
      alterparam tb2 = $&tb2
      alterparam tb3 = $&tb3
      alterparam tb4 = $&tb4
      alterparam tb5 = $&tb5
      alterparam tb6 = $&tb6
      alterparam tb7 = $&tb7
      alterparam tb8 = $&tb8
      alterparam tb9 = $&tb9
      reset
      tran 0.5p 1.84n
      let ck = v(ckp) - v(ckn)
      let sume = v(sum_ep) - v(sum_en)
      let t_dec_one = -1e3
      let t_dec_zero = -1e3
      let v_one = -1e3
      let v_zero = -1e3
      meas tran t_dec_one when ck=0 rise=1 from=975p
      meas tran t_dec_zero when ck=0 rise=1 from=1475p
      meas tran v_one find sume at=$&t_dec_one
      meas tran v_zero find sume at=$&t_dec_zero
      let n = $runs + 1
      set runs = $&n

      let check = vector(4)
      let check[0] = t_dec_one
      let check[1] = t_dec_zero
      let check[2] = v_one
      let check[3] = v_zero
      if vecmin(check) lt -999
        echo "dfe_timing: the deciding edge or the summer was not found in search run $runs"
        set marginal_failed = 1
      else
        let err_one = v_one - 0.03
        let err_zero = v_zero + 0.03
        let err_worst = (abs(err_one) + abs(err_zero) + abs(abs(err_one) - abs(err_zero))) / 2
        echo "search run $runs: one $one_x V gives $&v_one V, zero $zero_x V gives $&v_zero V"
        if err_worst lt 1e-3
          set found = 1
          set marginal = $curplot
        else
          let slope_one = 0.66
          let slope_zero = 0.66
          if $runs gt 1
            let slope_one = (v_one - ($one_v_last)) / (($one_x) - ($one_x_last))
            let slope_zero = (v_zero - ($zero_v_last)) / (($zero_x) - ($zero_x_last))
          end
          * a flat or reversed step falls back to the nominal slope
          if slope_one lt 0.2
            let slope_one = 0.66
          end
          if slope_zero lt 0.2
            let slope_zero = 0.66
          end
          let next_one = ($one_x) - err_one / slope_one
          let next_zero = ($zero_x) - err_zero / slope_zero
          set one_x_last = $one_x
          set zero_x_last = $zero_x
          set one_v_last = $&v_one
          set zero_v_last = $&v_zero
          set one_x = $&next_one
          set zero_x = $&next_zero
        end
      end
    end
  end
end
if $found eq 0
  echo "dfe_timing: the marginal search did not reach 30 mV within 1 mV in $runs runs"
  set marginal_failed = 1
end

* MARGINAL REFERENCE
* The same pattern with the h1 DAC at code 0. The even latch takes the searched bits the other
* way here, so its output flips only when it tracks the next sure bit, up to 120 ps after the
* searched decision. The odd bit after the searched one makes the main run's output dip in
* the same place.
if $marginal_failed eq 0
  alterparam code = 0
  reset
  * thermal start: each switching pair at its mean (THERMAL START)
  op
  let tb0 = (v(xdfe.xcore.xq1.t) + v(xdfe.xcore.xq3.t) + v(xdfe.xcore.xq2.t) + v(xdfe.xcore.xq4.t)) / 4
  let tb1 = (v(xdfe.xcore.xq18.t) + v(xdfe.xcore.xq20.t) + v(xdfe.xcore.xq19.t) + v(xdfe.xcore.xq21.t)) / 4
  let tb2 = (v(xdfe.xcore.xq6.t) + v(xdfe.xcore.xq7.t) + v(xdfe.xcore.xq41.t) + v(xdfe.xcore.xq42.t)) / 4
  let tb3 = (v(xdfe.xcore.xq23.t) + v(xdfe.xcore.xq24.t) + v(xdfe.xcore.xq49.t) + v(xdfe.xcore.xq50.t)) / 4
  let tb4 = (v(xdfe.xcore.xq9.t) + v(xdfe.xcore.xq10.t) + v(xdfe.xcore.xq39.t) + v(xdfe.xcore.xq40.t)) / 4
  let tb5 = (v(xdfe.xcore.xq26.t) + v(xdfe.xcore.xq27.t) + v(xdfe.xcore.xq47.t) + v(xdfe.xcore.xq48.t)) / 4
  let tb6 = (v(xdfe.xcore.xq12.t) + v(xdfe.xcore.xq13.t) + v(xdfe.xcore.xq37.t) + v(xdfe.xcore.xq38.t)) / 4
  let tb7 = (v(xdfe.xcore.xq14.t) + v(xdfe.xcore.xq15.t) + v(xdfe.xcore.xq35.t) + v(xdfe.xcore.xq36.t)) / 4
  let tb8 = (v(xdfe.xcore.xq29.t) + v(xdfe.xcore.xq30.t) + v(xdfe.xcore.xq45.t) + v(xdfe.xcore.xq46.t)) / 4
  let tb9 = (v(xdfe.xcore.xq31.t) + v(xdfe.xcore.xq32.t) + v(xdfe.xcore.xq43.t) + v(xdfe.xcore.xq44.t)) / 4
  alterparam tb0 = $&tb0
  alterparam tb1 = $&tb1
  alterparam tb2 = $&tb2
  alterparam tb3 = $&tb3
  alterparam tb4 = $&tb4
  alterparam tb5 = $&tb5
  alterparam tb6 = $&tb6
  alterparam tb7 = $&tb7
  alterparam tb8 = $&tb8
  alterparam tb9 = $&tb9
  reset
  tran 0.5p 1.84n
  linearize v(sum_op) v(sum_on)
  set marginal_reference = $curplot
  setplot $marginal
  linearize v(ckp) v(ckn) v(de_p) v(de_n) v(sum_ep) v(sum_en) v(sum_op) v(sum_on)
  let ck = v(ckp) - v(ckn)
  let de = v(de_p) - v(de_n)
  let sume = v(sum_ep) - v(sum_en)
  let h1 = v(sum_op) - v(sum_on) - {$marginal_reference}.v(sum_op) + {$marginal_reference}.v(sum_on)

  * TIMING OF THE MARGINAL BITS
  * The odd summer's h1 step runs from its mean over the clock period before the even latch
  * opens to its mean over the clock period that starts 187.5 ps after the decision. Both lie
  * inside the runs of sure bits, where the even output of both runs holds.
  foreach k 1 2
    if $k eq 1
      set bit = one
      set edge = 975p
      set sense = rise
    else
      set bit = zero
      set edge = 1475p
      set sense = fall
    end
    let t_dec = -1e3
    let t_open = -1e3
    let t_q = -1e3
    let t_90 = -1e3
    let h1_before = -1e3
    let h1_after = -1e3
    let v_dec = -1e3
    let de_dec = -1e3
    meas tran t_dec when ck=0 rise=1 from=$edge
    let open_from = t_dec - 100e-12
    meas tran t_open when ck=0 fall=1 from=$&open_from
    let before_from = t_dec - 187.5e-12
    let before_to = t_dec - 62.5e-12
    let after_from = t_dec + 187.5e-12
    let after_to = t_dec + 312.5e-12
    meas tran h1_before avg h1 from=$&before_from to=$&before_to
    meas tran h1_after avg h1 from=$&after_from to=$&after_to
    meas tran v_dec find sume at=$&t_dec
    meas tran de_dec find de at=$&t_dec
    meas tran t_q when de=0 $sense=1 from=$&t_open
    let h1_90 = h1_before + 0.9 * (h1_after - h1_before)
    meas tran t_90 when h1=$&h1_90 cross=1 from=$&t_open

    let check = vector(8)
    let check[0] = t_dec
    let check[1] = t_open
    let check[2] = t_q
    let check[3] = t_90
    let check[4] = h1_before
    let check[5] = h1_after
    let check[6] = v_dec
    let check[7] = de_dec
    if vecmin(check) lt -999
      echo "dfe_timing: a measurement of the marginal $bit failed"
      set marginal_failed = 1
    else
      if $k eq 1
        let input_mv = $one_x * 1e3
      else
        let input_mv = $zero_x * 1e3
      end
      let summer_mv = v_dec * 1e3
      let latch_mv = de_dec * 1e3
      let clk_to_q_ps = (t_q - t_dec) * 1e12
      let settle_ps = (t_90 - t_q) * 1e12
      let slack_bit_ps = 62.5 - (t_90 - t_dec) * 1e12
      let h1_step_mv = abs(h1_after - h1_before) * 1e3
      echo "input_marginal_{$bit}_mv = $&input_mv"
      echo "summer_marginal_{$bit}_mv = $&summer_mv"
      echo "latch_marginal_{$bit}_mv = $&latch_mv"
      echo "clk_to_q_marginal_{$bit}_ps = $&clk_to_q_ps"
      echo "settle_marginal_{$bit}_ps = $&settle_ps"
      echo "h1_step_marginal_{$bit}_mv = $&h1_step_mv"
      echo "slack_marginal_{$bit}_ps = $&slack_bit_ps"
      set slack_marginal_$bit = $&slack_bit_ps
    end
  end
end

* WORST CASES
if $failed eq 0
  let both = vector(2)
  let both[0] = $slack_a
  let both[1] = $slack_b
  let slack_transparent_ps = vecmin(both)
  set slack_transparent = $&slack_transparent_ps
  let both[0] = $tail_a
  let both[1] = $tail_b
  let tail_vce_min_v = vecmin(both)
  let both[0] = $vce_a
  let both[1] = $vce_b
  let vce_max_v = vecmax(both)
  let both[0] = $vbc_a
  let both[1] = $vbc_b
  let vbc_forward_max_v = vecmax(both)
  let both[0] = $summer_a
  let both[1] = $summer_b
  let summer_tail_vce_min_v = vecmin(both)
  let both[0] = $cascode_a
  let both[1] = $cascode_b
  let h1_cascode_vce_min_v = vecmin(both)
  print slack_transparent_ps tail_vce_min_v vce_max_v vbc_forward_max_v summer_tail_vce_min_v h1_cascode_vce_min_v
end
if $marginal_failed eq 0
  let both = vector(2)
  let both[0] = $slack_marginal_one
  let both[1] = $slack_marginal_zero
  let slack_marginal_ps = vecmin(both)
  print slack_marginal_ps
  if $failed eq 0
    let both[0] = $slack_transparent
    let both[1] = $&slack_marginal_ps
    let slack_ps = vecmin(both)
    print slack_ps
  end
end
.endc
.end
