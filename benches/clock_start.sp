clock_start: clk_rx and a divider from a supply ramp, bench clock running from t=0, reset released at 5 ns

* SUPPLIES AND BIAS
* Both supplies ramp from 0 V in 2 ns.
vvcc vcc 0 pwl(0 0 2n {vcc})
vvdd vdd 0 pwl(0 0 2n {vdd})
vvss vss 0 0
xbias vbn vgn vterm vcc vdd vss bias

* BENCH CLOCK
* 8 GHz, 200 mV a side behind 50 ohm, AC-coupled on the board. The coupling capacitors start
* at their steady-state voltage, the source mean less the receiver's input CM (vct_ss).
.param ui=62.5p vct_ss={vcc-0.98}
vcp cs_p 0 pwl(0 0 7.5p 0.2 55p 0.2 70p -0.2 117.5p -0.2 132.5p 0.2) r=7.5p
vcn cs_n 0 pwl(0 0 7.5p -0.2 55p -0.2 70p 0.2 117.5p 0.2 132.5p -0.2) r=7.5p
rcp cs_p cr_p 50
rcn cs_n cr_n 50
ccp cr_p clkp 100n ic={-vct_ss}
ccn cr_n clkn 100n ic={-vct_ss}

* RESET
vrst rstn 0 pwl(0 0 5n 0 5.05n {vdd})

* DUT
xclk clkp clkn ckp ckn vcas vcas_out vbn vcc vss clk_rx
xdiv ckp ckn rstn c4m_p c4m_n c4s_p c4s_n k8_p k8_n vbn vcc vss div2

* OTHER CLOCK LOADS
* the data and error latch clock pairs, 1 mA each, and the clock wire
.subckt clk_pair ip in vbn vcc
xq1 c1 ip e 0 npn13G2 Nx=1
xq2 c2 in e 0 npn13G2 Nx=1
xq3 e vbn et 0 npn13G2 Nx=2
xr3 et 0 0 rppd w=1e-6 l=0.5e-6 m=2 b=0
xr1 vcc c1 0 rppd w=4e-6 l=1.27e-6 m=1 b=0
xr2 vcc c2 0 rppd w=4e-6 l=1.27e-6 m=1 b=0
.ends
xl1 ckp ckn vbn vcc clk_pair
xl2 ckp ckn vbn vcc clk_pair
xl3 ckp ckn vbn vcc clk_pair
xl4 ckp ckn vbn vcc clk_pair
xl5 ckp ckn vbn vcc clk_pair
cwcp ckp 0 80f
cwcn ckn 0 80f

.control
tran 0.5p 8n uic
let cm = (v(ckp) + v(ckn)) / 2
let swing = v(ckp) - v(ckn)
meas tran cm_end avg cm from=7n to=8n
meas tran swing_pp max swing from=7n to=8n
meas tran cm_vct avg v(xclk.vct) from=7n to=8n
meas tran vcas_end avg v(vcas) from=7n to=8n

* SETTLING
* Each level is averaged over one clock period. A level has settled after the last period
* that is more than 10 mV from its final value.
let t_cm = 0
let t_vcas = 0
let t_start = 0
while t_start < 7n
  let t_stop = t_start + 125p
  meas tran cm_period avg cm from=$&t_start to=$&t_stop
  meas tran vcas_period avg v(vcas) from=$&t_start to=$&t_stop
  if abs(cm_period - cm_end) > 0.01
    let t_cm = t_stop
  end
  if abs(vcas_period - vcas_end) > 0.01
    let t_vcas = t_stop
  end
  let t_start = t_start + 125p
end
meas tran vbn_end avg v(vbn) from=7n to=8n
meas tran k8_end_min min v(k8_p) from=7n to=8n
meas tran k8_end_max max v(k8_p) from=7n to=8n
if cm_end = 0
  echo "clock_start: measurement failed"
  quit 1
end
let clock_settle_ns = t_cm * 1e9
let vcas_settle_ns = t_vcas * 1e9
let clock_cm_v = cm_end
let clock_swing_mv = swing_pp * 500
let vct_v = cm_vct
let div_toggle_mv = (k8_end_max - k8_end_min) * 1e3
let vbn_v = vbn_end
print clock_settle_ns vcas_settle_ns clock_cm_v clock_swing_mv vct_v div_toggle_mv vbn_v
.endc
.end
