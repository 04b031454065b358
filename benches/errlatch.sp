errlatch: error latch threshold against the dlev code, held levels into err_retime

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0

* BIAS REPLICAS
xrbn vcc vbn 0 rppd w=1e-6 l=2.69e-6 m=1 b=0
xqbn vbn vbn ebn 0 npn13G2 Nx=4
xrbe ebn 0 0 rppd w=1e-6 l=0.5e-6 m=4 b=0
xrgn vdd vgn 0 rppd w=1e-6 l=1.06e-6 m=1 b=0
xmgn vgn vgn 0 0 sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=200

* CLOCK
* 8 GHz, 400 mVppd from 50 ohm a side into the clock receiver, starting with ckn high so
* the latch tracks in the operating point
.param tck=100p per=125p
vcp cs_p 0 pulse({0.66*vcc-0.2} {0.66*vcc+0.2} {tck} 15p 15p {per/2-15p} {per})
vcn cs_n 0 pulse({0.66*vcc+0.2} {0.66*vcc-0.2} {tck} 15p 15p {per/2-15p} {per})
rcp cs_p clkp 50
rcn cs_n clkn 50
xclk clkp clkn ckp ckn vcas vcas_out vbn vcc vss clk_rx

* DLEV AND TRIM CODES
.param d0=0 d1=0 d2=0 d3=0 d4=0 d5=0
vd0 dlev_0 0 {vdd*d0}
vd1 dlev_1 0 {vdd*d1}
vd2 dlev_2 0 {vdd*d2}
vd3 dlev_3 0 {vdd*d3}
vd4 dlev_4 0 {vdd*d4}
vd5 dlev_5 0 {vdd*d5}
vtz tz 0 0
xdac tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz tz
+ dlev_0 dlev_1 dlev_2 dlev_3 dlev_4 dlev_5
+ pk1 pk2 pk3 pk4 pk5 pk6 itrp itrn pk7 pk8 idlev pk9 vgn vdd vss idac
* outputs that feed other latches, held at a cascode emitter level
vpk1 pk1 0 0.8
vpk2 pk2 0 0.8
vpk3 pk3 0 1
vpk4 pk4 0 1
vpk5 pk5 0 1
vpk6 pk6 0 1
vpk7 pk7 0 1
vpk8 pk8 0 1
vpk9 pk9 0 1

* DATA
* A 1100 pattern from the summer's 150 ohm and 30 fF: two UIs at the level, which is ramped
* slowly through the threshold, then two UIs at oth. Every other decision is thus a sure
* zero (oth at -150 mV) or a sure one (+150 mV), and the latch's memory of it moves the
* threshold both ways. The decision edge is the rising ckp, dly after the source edge.
.param c=0 w=12m t1=1n nsamp=48 dly=20p oth=-0.15
.param t2={t1+nsamp*per}
vlev lev 0 pwl(0 {c-w} {t1} {c-w} {t2} {c+w})
vsq sq 0 pulse(1 -1 {tck+dly+30p} 20p 20p {per-20p} {2*per})
bsp sp 0 v={vcc-0.25}+(v(lev)*(1+v(sq))+{oth}*(1-v(sq)))/4
bsn sn 0 v={vcc-0.25}-(v(lev)*(1+v(sq))+{oth}*(1-v(sq)))/4
xrsp sp dp 0 rppd w=4e-6 l=2.04e-6 m=1 b=0
xrsn sn dn 0 rppd w=4e-6 l=2.04e-6 m=1 b=0
csp dp 0 30f
csn dn 0 30f

* DUT
* the even error latch: it tracks while ckn is high and decides on the rising ckp
xdut dp dn ckn ckp qp qn itrp itrn idlev vcas_out vbn vcc vss cml_latch

* LOAD
* err_retime as in rx_demux, its 2 GHz clocks held so only the slave input loads the latch
vmp mp 0 {vcc-0.9}
vmn mn 0 {vcc-1.1}
xret qp qn ckp ckn mp mn mn mp rqp rqn vbn vcc vss err_retime

* ERR_RETIME INPUT NEED
* a second slave with its clock held in track, swept to find the input that steers 95% of
* its tail
vnd nd 0 0
bnp np 0 v={vcc-0.35}+v(nd)/2
bnn nn 0 v={vcc-0.35}-v(nd)/2
vnck nckp 0 {vcc-0.9}
vnckn nckn 0 {vcc-1.1}
xneed np nn nckp nckn mp mn mn mp nqp nqn vbn vcc vss err_retime

.control
set codes = ( 0 8 16 24 32 40 48 56 63 )
set wr_singlescale
set wr_vecnames
option numdgt=7

* NEED
dc vnd 0 0.3 0.001
let sl = v(xneed.sl_p) - v(xneed.sl_n)
let slmax = vecmax(abs(sl))
let target = 0.95 * slmax
let need = -1
meas dc need when sl=$&target rise=1
if need lt 0
  echo "need measure failed"
  quit 1
end
let need_mv = need * 1e3
print need_mv
echo "# need_mv" > need.txt
echo "$&need_mv" >> need.txt

* CODES
foreach code $codes
  let u = $code
  let i = 0
  while i lt 6
    let b = u - floor(u / 2) * 2
    let u = floor(u / 2)
    alterparam d$&i = $&b
    let i = i + 1
  end

  * static threshold in track, to place the ramps
  alterparam c = 0
  reset
  dc vlev -0.02 0.3 0.004
  let vq = v(qp) - v(qn)
  let estimate = -1
  meas dc estimate when vq=0 cross=1
  if estimate lt -0.05
    echo "code $code: no static crossing"
    quit 1
  end

  * ramp range
  * The clock edge kicks the decision toward one, so the dynamic threshold sits below the
  * static one, and the latch's memory of the sure decision moves it by several mV.
  set static = $curplot
  setplot const
  let low = 0.2 * {$static}.estimate - 0.015
  let high = 1.1 * {$static}.estimate + 0.015
  let step = (high - low) / 16

  foreach after -1 1
    let othv = $after * 0.15
    alterparam oth = $&othv

    * coarse ramp, 16 ramped decisions
    let centre = (low + high) / 2
    let half = (high - low) / 2
    alterparam c = $&centre
    alterparam w = $&half
    alterparam nsamp = 32
    reset
    tran 5p 5.05n 1n 5p
    let vq = v(qp) - v(qn)
    let tflip = -1
    if $after lt 0
      meas tran tflip when vq=0.05 rise=1
    else
      meas tran tflip when vq=-0.05 fall=last
    end
    if tflip lt 0
      echo "code $code after $after: the coarse ramp does not cross the threshold"
      quit 1
    end
    meas tran lflip find v(lev) at=$&tflip
    set coarse = $curplot
    setplot const
    let lflip = {$coarse}.lflip

    * fine ramp over the coarse steps around the flip, 24 ramped decisions
    * A decision near the threshold regenerates slowly at slow and cold, so the flip may be
    * seen a step late.
    let centre = lflip + $after * step / 2
    let half = step + 0.003
    alterparam c = $&centre
    alterparam w = $&half
    alterparam nsamp = 48
    reset
    tran 5p 7.05n 1n 5p
    let level = v(lev)
    let ck = v(ckp) - v(ckn)
    let vq = v(qp) - v(qn)
    let code = level * 0 + $code
    let after = level * 0 + $after
    let pattern = v(sq)
    wrdata errlatch_c{$code}_{$after}.txt code after level pattern ck vq

    * HEADROOM
    * The DAC output is highest at code 0, the tails lowest at the clock crossings of full code.
    if $code eq 0
      meas tran dlev_out_max_v max v(idlev)
    end
    if $code eq 63
      let tail = v(xdut.lc) - v(xdut.te_l)
      let vce18 = v(xdut.eb) - v(idlev)
      let vbc18 = v(ckn) - v(xdut.eb)
      meas tran tail_min_v min tail
      meas tran dlev_out_min_v min v(idlev)
      meas tran q18_vce_max_v max vce18
      meas tran q18_vbc_max_v max vbc18
    end
    setplot const
  end
end
.endc
.end
