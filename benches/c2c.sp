c2c: 2 GHz clock and 2 Gb/s data converters behind their own CML drivers

* SUPPLIES
* The clock converter has its own supplies, so that its currents can be read.
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccdut vccdut 0 {vcc}
vdddut vdddut 0 {vdd}

* BIAS
* The bias loop needs a start near its solution, or the operating point of the whole deck fails.
xbias vbn vgn vterm vcc vdd 0 bias
.nodeset v(vbn)=0.93 v(vgn)=0.5

* 8 GHZ CLOCK AT LATCH LEVEL
vckp ckp_s 0 pulse({vcc-1.05} {vcc-0.85} 20p 20p 20p 42.5p 125p)
vckn ckn_s 0 pulse({vcc-0.85} {vcc-1.05} 20p 20p 20p 42.5p 125p)
rckp ckp_s ckp 50
rckn ckn_s ckn 50

* RESET
vrst rstn_s 0 pwl(0 0 275p 0 325p {vdd})
rrst rstn_s rstn 200

* DIVIDERS, AS IN RX_DEMUX
xdiv8 ckp ckn rstn c4m_p c4m_n c4s_p c4s_n k8_p k8_n vbn vcc 0 div2
xdiv4 c4m_p c4m_n rstn c2m_p c2m_n c2s_p c2s_n ck2_p ck2_n vbn vcc 0 div2

* 2 GHZ DEMUX STAGE
* Its clock is a source at the level of a div2 follower output. The data source is a 4 Gb/s
* 1100 pattern at the level of a demux2 output, with its edges midway between clock edges,
* so both outputs carry 2 Gb/s 1010. Its latches are held for the operating point and
* released at t=0, so that none starts balanced.
vdckp dck_ps 0 pulse({vcc-1.05} {vcc-0.85} 100p 20p 20p 230p 500p)
vdckn dck_ns 0 pulse({vcc-0.85} {vcc-1.05} 100p 20p 20p 230p 500p)
rdckp dck_ps dck_p 100
rdckn dck_ns dck_n 100
vdatp dat_ps 0 pulse({vcc-0.3} {vcc-0.1} 225p 20p 20p 480p 1000p)
vdatn dat_ns 0 pulse({vcc-0.1} {vcc-0.3} 225p 20p 20p 480p 1000p)
rdatp dat_ps dat_p 400
rdatn dat_ns dat_n 400
xdmx dat_p dat_n dck_p dck_n a_p a_n b_p b_n vbn vcc 0 demux2_2g
.ic v(xdmx.am_p)={vcc-0.1} v(xdmx.am_n)={vcc-0.3} v(a_p)={vcc-0.1} v(a_n)={vcc-0.3}
.ic v(xdmx.bh_p)={vcc-0.1} v(xdmx.bh_n)={vcc-0.3} v(xdmx.bm_p)={vcc-0.1} v(xdmx.bm_n)={vcc-0.3}
.ic v(b_p)={vcc-0.1} v(b_n)={vcc-0.3}

* DEVICES UNDER TEST
xck ck2_p ck2_n ck vbn vgn vccdut vdddut 0 c2c
xda a_p a_n da vbn vgn vcc vdd 0 c2c
xdb b_p b_n db vbn vgn vcc vdd 0 c2c
* The CMOS outputs are held low for the operating point, which otherwise fails when an
* inverter chain starts near its threshold.
.ic v(ck)=0 v(da)=0 v(db)=0

* LOADS
* The clock drives the first CMOS divider of the clock tree and about 20 fF of wire. Each data
* output drives the input gates of its first CMOS tree stage and the wire, about 6 fF and
* 10 fF, lumped as in rx_lane.
xtdiv ck rstn ck1g ck1g_n vdd 0 cmos_div2
cwck ck 0 20f
cwa da 0 16f
cwb db 0 16f

.control
tran 0.5p 6n

* EDGES
* A failed meas keeps the value it is given here, which no result can take.
let tin_r = -1
let tout_r = -1
let tout_f = -1
let tout_r2 = -1
let tin_f = -1
let tout_f1 = -1
let tdin_r = -1
let tdout_r = -1
let tdout_f = -1
let tdout_r2 = -1
let tdin_f = -1
let tdout_f1 = -1
meas tran tin_r when v(ck2_p)=v(ck2_n) rise=1 td=3.5n
meas tran tout_r when v(ck)={vdd/2} rise=1 td=$&tin_r
meas tran tout_f when v(ck)={vdd/2} fall=1 td=$&tout_r
meas tran tout_r2 when v(ck)={vdd/2} rise=1 td=$&tout_f
meas tran tin_f when v(ck2_p)=v(ck2_n) fall=1 td=$&tin_r
meas tran tout_f1 when v(ck)={vdd/2} fall=1 td=$&tin_f
meas tran tdin_r when v(b_p)=v(b_n) rise=1 td=3.5n
meas tran tdout_r when v(db)={vdd/2} rise=1 td=$&tdin_r
meas tran tdout_f when v(db)={vdd/2} fall=1 td=$&tdout_r
meas tran tdout_r2 when v(db)={vdd/2} rise=1 td=$&tdout_f
meas tran tdin_f when v(b_p)=v(b_n) fall=1 td=$&tdin_r
meas tran tdout_f1 when v(db)={vdd/2} fall=1 td=$&tdin_f
meas tran icc avg i(vccdut) from=3.5n to=5.5n
meas tran idd avg i(vdddut) from=3.5n to=5.5n
compose edges values $&tin_r $&tout_r $&tout_f $&tout_r2 $&tin_f $&tout_f1 $&tdin_r $&tdout_r $&tdout_f $&tdout_r2 $&tdin_f $&tdout_f1
if vecmin(edges) < 0
  echo "c2c: an edge was not found"
  let duty_pct = -1
  let delay_ps = -1
  let delay_fall_ps = -1
  let data_delay_ps = -1
  let data_delay_fall_ps = -1
  let data_duty_pct = -1
else
  let delay_ps = (tout_r - tin_r) * 1e12
  let delay_fall_ps = (tout_f1 - tin_f) * 1e12
  let duty_pct = 100 * (tout_f - tout_r) / (tout_r2 - tout_r)
  let data_delay_ps = (tdout_r - tdin_r) * 1e12
  let data_delay_fall_ps = (tdout_f1 - tdin_f) * 1e12
  let data_duty_pct = 100 * (tdout_f - tdout_r) / (tdout_r2 - tdout_r)
end
let ivcc_ma = -icc * 1e3
let ivdd_ma = -idd * 1e3

* HEADROOM OF THE CONVERTERS
* over the whole run, operating point included
let vbc1 = vecmax(v(xck.fp) - v(xck.x1))
let vbc2 = vecmax(v(xck.fn) - v(xck.x2))
let vbc3 = vecmax(v(xdb.fp) - v(xdb.x1))
let vbc4 = vecmax(v(xdb.fn) - v(xdb.x2))
let vbc5 = vecmax(v(xda.fp) - v(xda.x1))
let vbc6 = vecmax(v(xda.fn) - v(xda.x2))
let vbc7 = vecmax(v(ck2_p) - v(vccdut))
let vbc8 = vecmax(v(ck2_n) - v(vccdut))
let vbc9 = vecmax(v(b_p) - v(vcc))
let vbc10 = vecmax(v(b_n) - v(vcc))
* compose would read a negative value as a subtraction, so the worst is taken pairwise
let vbc_max = vbc1
foreach item vbc2 vbc3 vbc4 vbc5 vbc6 vbc7 vbc8 vbc9 vbc10
  if $item > vbc_max
    let vbc_max = $item
  end
end
let vce1 = vecmax(v(vccdut) - v(xck.ef1))
let vce2 = vecmax(v(vccdut) - v(xck.ef2))
let vce3 = vecmax(v(xck.x1) - v(xck.tail))
let vce4 = vecmax(v(xck.x2) - v(xck.tail))
let vce5 = vecmax(v(xdb.x1) - v(xdb.tail))
let vce6 = vecmax(v(xdb.x2) - v(xdb.tail))
let vce7 = vecmax(v(xck.fd))
* compose would read a negative value as a subtraction, so the worst is taken pairwise
let vce_max = vce1
foreach item vce2 vce3 vce4 vce5 vce6 vce7
  if $item > vce_max
    let vce_max = $item
  end
end
let mos1 = vecmax(abs(v(xck.x1) - v(xck.o1)))
let mos2 = vecmax(abs(v(xck.x2) - v(xck.o2)))
let mos3 = vecmax(abs(v(xck.x1) - v(xck.pc)))
let mos4 = vecmax(abs(v(xck.x2) - v(xck.pc)))
let mos5 = vecmax(abs(v(xdb.x1) - v(xdb.o1)))
let mos6 = vecmax(abs(v(xdb.x2) - v(xdb.o2)))
let mos7 = vecmax(abs(v(xck.tail) - v(vgn)))
let mos8 = vecmax(v(xck.tail))
let mos9 = vecmax(abs(v(vdddut) - v(xck.o2)))
let mos10 = vecmax(abs(v(vdddut) - v(xck.pc)))
let mos11 = vecmax(abs(v(ck) - v(xck.b)))
let mos12 = vecmax(abs(v(vdddut) - v(ck)))
* compose would read a negative value as a subtraction, so the worst is taken pairwise
let mos_max = mos1
foreach item mos2 mos3 mos4 mos5 mos6 mos7 mos8 mos9 mos10 mos11 mos12
  if $item > mos_max
    let mos_max = $item
  end
end
let tail_min = vecmin(v(xck.tail))
let pc_min = vecmin(v(xck.pc))

echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_pct = $&duty_pct"
echo "data_delay_ps = $&data_delay_ps"
echo "data_delay_fall_ps = $&data_delay_fall_ps"
echo "data_duty_pct = $&data_duty_pct"
echo "ivcc_ma = $&ivcc_ma"
echo "ivdd_ma = $&ivdd_ma"
echo "vbc_max = $&vbc_max"
echo "vce_max = $&vce_max"
echo "mos_max = $&mos_max"
echo "tail_min = $&tail_min"
echo "pc_min = $&pc_min"
.endc
.end
