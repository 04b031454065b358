* ctle boost at 8 GHz over the code, mute rejection and operating point

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
* own supply for the ctle, to read its current
vccd vccd 0 {vcc}
vdd vdd 0 {vdd}
xbias vbn vgn vterm vcc vdd 0 bias

* SOURCE
* VGA output stand-in: 150 ohm a side at its common mode, 20 fF of wire
.param amp=0 fin=1g
vcm cm 0 {vcc-0.5}
vsp sp cm dc 0 ac 0.5 sin(0 {amp} {fin})
vsn sn cm dc 0 ac -0.5 sin(0 {-amp} {fin})
rsp sp inp 150
rsn sn inn 150
xcwi1 inp 0 cparasitic C=20f
xcwi2 inn 0 cparasitic C=20f

* CODE AND MUTE
.param b0=0 b1=0 b2=0 mu=0
vc0 c0 0 {vdd*b0}
vc1 c1 0 {vdd*b1}
vc2 c2 0 {vdd*b2}
vmu mute 0 {vdd*mu}

* DEVICE UNDER TEST
xdut inp inn outp outn c0 c1 c2 mute vbn vccd vdd 0 ctle

* LOAD
* main pairs of both summers, Nx=2 at 2 mA a pair, and 30 fF of wire a side
.subckt summer_in ip in vbn vcc vss
xr1 vcc cp vss rppd w=4u l=2.3u m=1 b=0
xr2 vcc cn vss rppd w=4u l=2.3u m=1 b=0
xq1 cn ip e vss npn13G2 Nx=2
xq2 cp in e vss npn13G2 Nx=2
xqt e vbn t vss npn13G2 Nx=4
xrt t vss vss rppd w=1u l=0.5u m=4 b=0
.ends
xse outp outn vbn vcc 0 summer_in
xso outp outn vbn vcc 0 summer_in
xcwo1 outp 0 cparasitic C=30f
xcwo2 outn 0 cparasitic C=30f

.control
set dmin = 1000
set dmax = -1000
set pmin = 1000
set pmax = 0
set cmmin = 10
set cmmax = -10
set vcemax = 0
set lvmax = 0
set imax = 0
set rej = 1000
echo "# code boost_db" > boost.txt

* EVERY CODE
let code = 0
while code < 8
  let rest = code
  let bit = rest - 2*floor(rest/2)
  alterparam b0 = $&bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alterparam b1 = $&bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alterparam b2 = $&bit
  alterparam mu = 0
  set c = "$&code"
  reset

  op
  let x = (v(outp)+v(outn))/2 - v(vccd)
  if x < $cmmin
    set cmmin = "$&x"
  end
  if x > $cmmax
    set cmmax = "$&x"
  end
  let x = -i(vccd)
  if x > $imax
    set imax = "$&x"
  end
  let vce = vecmax(v(outn) - v(xdut.e1))
  let x = v(outp) - v(xdut.e2)
  let vce = (vce + x + abs(vce - x))/2
  let x = v(xdut.e1) - v(xdut.t1)
  let vce = (vce + x + abs(vce - x))/2
  let x = v(xdut.d) - v(xdut.t3)
  let vce = (vce + x + abs(vce - x))/2
  let x = v(outn) - v(xdut.d1)
  let vce = (vce + x + abs(vce - x))/2
  if vce > $vcemax
    set vcemax = "$&vce"
  end
  let x = abs(v(xdut.s3))
  if x > $lvmax
    set lvmax = "$&x"
  end
  destroy all

  ac dec 50 100meg 20g
  let g = db((v(outp)-v(outn))/(v(sp)-v(sn)))
  let gain_100meg_db = -999
  let gain_8g_db = -999
  meas ac gain_100meg_db find g at=100meg
  meas ac gain_8g_db find g at=8g
  if gain_100meg_db < -900
    echo "ctle_boost: 100 MHz gain not found"
  end
  if gain_8g_db < -900
    echo "ctle_boost: 8 GHz gain not found"
  end
  let boost = gain_8g_db - gain_100meg_db
  let f = real(frequency)
  let k = 0
  let best = g[0]
  let fpk = f[0]/1e9
  while k < length(g)
    if g[k] > best
      let best = g[k]
      let fpk = f[k]/1e9
    end
    let k = k + 1
  end
  if gain_100meg_db < $dmin
    set dmin = "$&gain_100meg_db"
  end
  if gain_100meg_db > $dmax
    set dmax = "$&gain_100meg_db"
  end
  if fpk < $pmin
    set pmin = "$&fpk"
  end
  if fpk > $pmax
    set pmax = "$&fpk"
  end
  echo "$c $&boost" >> boost.txt
  echo "code $c dc_db $&gain_100meg_db boost_db $&boost peak_ghz $&fpk"
  destroy all
  let code = $c + 1
end

* MUTED
foreach c 0 7
  alterparam b0 = 0
  alterparam b1 = 0
  alterparam b2 = 0
  if $c = 7
    alterparam b0 = 1
    alterparam b1 = 1
    alterparam b2 = 1
  end
  alterparam mu = 0
  reset
  ac lin 1 1g 1g
  let x = db((v(outp)-v(outn))/(v(sp)-v(sn)))
  set gon = "$&x"
  destroy all

  alterparam mu = 1
  reset
  op
  let x = (v(outp)+v(outn))/2 - v(vccd)
  if x < $cmmin
    set cmmin = "$&x"
  end
  if x > $cmmax
    set cmmax = "$&x"
  end
  let x = -i(vccd)
  if x > $imax
    set imax = "$&x"
  end
  let vce = vecmax(v(outn) - v(xdut.e1))
  let x = v(outn) - v(xdut.d1)
  let vce = (vce + x + abs(vce - x))/2
  let x = v(xdut.e1) - v(xdut.t1)
  let vce = (vce + x + abs(vce - x))/2
  let x = v(xdut.d) - v(xdut.t3)
  let vce = (vce + x + abs(vce - x))/2
  if vce > $vcemax
    set vcemax = "$&vce"
  end
  let x = abs(v(xdut.s1))
  if x > $lvmax
    set lvmax = "$&x"
  end
  destroy all

  ac lin 1 1g 1g
  let x = db((v(outp)-v(outn))/(v(sp)-v(sn)))
  let q = $gon - x
  echo "code $c at 1 GHz: unmuted $gon dB, muted $&x dB"
  if q < $rej
    set rej = "$&q"
  end
  destroy all
end

* FULL SWING AT 1 GHZ
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam mu = 0
alterparam amp = 0.15
reset
tran 2p 3n 1n
let vce = vecmax(v(outn) - v(xdut.e1))
let x = vecmax(v(outp) - v(xdut.e2))
let vce = (vce + x + abs(vce - x))/2
let x = vecmax(v(xdut.e1) - v(xdut.t1))
let vce = (vce + x + abs(vce - x))/2
if vce > $vcemax
  set vcemax = "$&vce"
end
let x = vecmax(abs(v(xdut.sw1_2)))
if x > $lvmax
  set lvmax = "$&x"
end
let x = vecmax(abs(v(xdut.s1)))
if x > $lvmax
  set lvmax = "$&x"
end
let swing = (vecmax(v(outp)) - vecmin(v(outp)))/2
set swing = "$&swing"
destroy all

* LINEARITY AT 8 GHZ, TOP CODE
* gain at 150 mV a side out against the small-signal gain
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam fin = 8g
set glin = 0
foreach a 0.005 0.045
  alterparam amp = $a
  reset
  tran 0.5p 3n 2n
  let vo = (v(outp)-v(outn))/2
  let vpk = (vecmax(vo) - vecmin(vo))/2
  let x = vpk/$a
  if $a = 0.005
    set glin = "$&x"
  else
    let lin_error_pct = 100*(x/$glin - 1)
    let out_8g_mv = 1000*vpk
    set linerr = "$&lin_error_pct"
    set out8 = "$&out_8g_mv"
  end
  destroy all
end

* FIGURES
* common mode error against VCC - 0.25 V over the codes and both muted states
let cm_lo = abs($cmmin + 0.25)
let cm_hi = abs($cmmax + 0.25)
let cm_error = 500*(cm_lo + cm_hi + abs(cm_lo - cm_hi))
let cm_spread = 1000*($cmmax - $cmmin)
let current_ma = 1000*$imax
let out_swing_mv = 1000*$swing
echo "dc_gain_db_min = $dmin"
echo "dc_gain_db_max = $dmax"
echo "mute_rejection_db = $rej"
echo "out_cm_error_mv = $&cm_error"
echo "out_cm_spread_mv = $&cm_spread"
echo "peak_ghz_min = $pmin"
echo "peak_ghz_max = $pmax"
echo "vce_max_v = $vcemax"
echo "lv_max_v = $lvmax"
echo "current_ma = $&current_ma"
echo "out_swing_mv = $&out_swing_mv"
echo "out_8g_mv = $out8"
echo "lin_error_pct = $linerr"
.endc
.end
