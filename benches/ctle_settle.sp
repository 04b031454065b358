* ctle boost settling after power-up and after a code change

* SUPPLIES AND BIAS
* pu=1 ramps every supply, code and the source common mode from 0 V in 1 ns, as the lane
* starts; pu=0 holds them at their final values, so the run starts from the settled point.
.param pu=0 tr=1n
vcc vcc 0 pwl(0 {vcc*(1-pu)} {tr} {vcc})
vdd vdd 0 pwl(0 {vdd*(1-pu)} {tr} {vdd})
xbias vbn vgn vterm vcc vdd 0 bias

* SOURCE
* VGA output stand-in: 150 ohm a side at its common mode, 20 fF of wire, and a 100 mV
* differential 8 GHz square with 15 ps edges, running from t=0
vcm cm 0 pwl(0 {(vcc-0.5)*(1-pu)} {tr} {vcc-0.5})
vsp sp cm pulse(-0.025 0.025 0 15p 15p 47.5p 125p)
vsn sn cm pulse(0.025 -0.025 0 15p 15p 47.5p 125p)
rsp sp inp 150
rsn sn inn 150
xcwi1 inp 0 cparasitic C=20f
xcwi2 inn 0 cparasitic C=20f

* CODES
* Code a until tc, then code b over a 100 ps edge. With pu=1 the code ramps with vdd.
.param a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 tc=1u
vc0 c0 0 pwl(0 {vdd*a0*(1-pu)} {tr} {vdd*a0} {tc} {vdd*a0} {tc+100p} {vdd*b0})
vc1 c1 0 pwl(0 {vdd*a1*(1-pu)} {tr} {vdd*a1} {tc} {vdd*a1} {tc+100p} {vdd*b1})
vc2 c2 0 pwl(0 {vdd*a2*(1-pu)} {tr} {vdd*a2} {tc} {vdd*a2} {tc+100p} {vdd*b2})
vmu mute 0 0

* DEVICE UNDER TEST
xdut inp inn outp outn c0 c1 c2 mute vbn vcc vdd 0 ctle

* LOAD
* main pairs of both summers as drawn in dfe_core, and 30 fF of wire a side
.subckt summer_in ip in vbn vcc vss
xq1 cn ip ea vss npn13G2 Nx=1
xq2 cp in eb vss npn13G2 Nx=1
xq3 cn ip ea vss npn13G2 Nx=1
xq4 cp in eb vss npn13G2 Nx=1
xr1 ea st vss rppd w=4e-6 l=2.19e-6 m=1 b=0
xr2 eb st vss rppd w=4e-6 l=2.19e-6 m=1 b=0
xq5 st vbn te vss npn13G2 Nx=6
xr3 te vss vss rppd w=1e-6 l=0.5e-6 m=6 b=0
xr4 vcc cp vss rppd w=4e-6 l=2.04e-6 m=1 b=0
xr5 vcc cn vss rppd w=4e-6 l=2.04e-6 m=1 b=0
.ends
xse outp outn vbn vcc 0 summer_in
xso outp outn vbn vcc 0 summer_in
xcw1 outp 0 cparasitic C=30f
xcw2 outn 0 cparasitic C=30f

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
set lvmax = 0
echo "# case kind from_code to_code event_ns" > settle.txt

* CASES
* case = 100 kind + 10 from + to: kind 0 is a power-up at one code, kind 1 a code change
* 1 ns into a settled run. The power-up window is long enough to measure a bank that waits
* for its 20 kohm bleed (about 35 ns at code 4), and each window ends with 4 ns for the
* final value and the check that it has stopped moving.
foreach case 44 77 104 140 107 170 134
  let kind = floor($case/100)
  let from = floor($case/10) - 10*kind
  let to = $case - 10*floor($case/10)
  let pu = 1 - kind
  let event = 1e-9 * kind
  let tc = 1e-6
  let stop = 40e-9
  if kind = 1
    let tc = event
    let stop = event + 14e-9
  end
  alterparam pu = $&pu
  alterparam tc = $&tc
  let rest = from
  let b = rest - 2*floor(rest/2)
  alterparam a0 = $&b
  let rest = floor(rest/2)
  let b = rest - 2*floor(rest/2)
  alterparam a1 = $&b
  let rest = floor(rest/2)
  let b = rest - 2*floor(rest/2)
  alterparam a2 = $&b
  let rest = to
  let b = rest - 2*floor(rest/2)
  alterparam b0 = $&b
  let rest = floor(rest/2)
  let b = rest - 2*floor(rest/2)
  alterparam b1 = $&b
  let rest = floor(rest/2)
  let b = rest - 2*floor(rest/2)
  alterparam b2 = $&b
  reset

  tran 1p $&stop 0 8p
  if length(time) < 1000
    echo "ctle_settle: transient failed in case $case"
    quit 1
  end
  if time[length(time)-1] < stop*0.999
    echo "ctle_settle: transient stopped early in case $case"
    quit 1
  end

  * sg13_lv bank switches and keepers, every pair of terminals
  foreach n 0 1 2
    let x = vecmax(abs(v(xdut.sw1_$n) - v(xdut.g$n)))
    if x > $lvmax
      set lvmax = "$&x"
    end
    let x = vecmax(abs(v(xdut.sw2_$n) - v(xdut.g$n)))
    if x > $lvmax
      set lvmax = "$&x"
    end
    let x = vecmax(abs(v(xdut.sw1_$n) - v(xdut.sw2_$n)))
    if x > $lvmax
      set lvmax = "$&x"
    end
    foreach m sw1_$n sw2_$n g$n
      let x = vecmax(abs(v(xdut.$m)))
      if x > $lvmax
        set lvmax = "$&x"
      end
    end
  end

  let vout = v(outp) - v(outn)
  wrdata settle_{$case}.txt vout
  let event_ns = event*1e9
  echo "$case $&kind $&from $&to $&event_ns" >> settle.txt
  destroy all
end

* rx_ctrl's SETTLE_CYCLES, 4 cycles of clk_250
echo "wait_ns = 16"
echo "lv_max_v = $lvmax"
.endc
.end
