offset: summer and latch offsets referred to the summer input, with the trim search

.include ../spice/rx_dfe.spice

* SUPPLIES
* ramped, since every pass starts from power-up
vvcc vcc 0 pwl(0 0 1n {vcc})
vvdd vdd 0 pwl(0 0 1n {vdd})
vvss vss 0 0

* BIAS
* The bias cell starts with the supplies and settles within about 10 ns (vgn carries the DAC
* gates), so the sweep starts at 10 ns.
xbias vbn vgn vterm vcc vdd vss bias

* TRIM CODES
.param tde0=0 tde1=0 tde2=0 tde3=0 tde4=0 tde5=0
.param tdo0=0 tdo1=0 tdo2=0 tdo3=0 tdo4=0 tdo5=0
.param tee0=0 tee1=0 tee2=0 tee3=0 tee4=0 tee5=0
.param teo0=0 teo1=0 teo2=0 teo3=0 teo4=0 teo5=0
vtde0 trim_de_0 0 {vdd*tde0}
vtde1 trim_de_1 0 {vdd*tde1}
vtde2 trim_de_2 0 {vdd*tde2}
vtde3 trim_de_3 0 {vdd*tde3}
vtde4 trim_de_4 0 {vdd*tde4}
vtde5 trim_de_5 0 {vdd*tde5}
vtdo0 trim_do_0 0 {vdd*tdo0}
vtdo1 trim_do_1 0 {vdd*tdo1}
vtdo2 trim_do_2 0 {vdd*tdo2}
vtdo3 trim_do_3 0 {vdd*tdo3}
vtdo4 trim_do_4 0 {vdd*tdo4}
vtdo5 trim_do_5 0 {vdd*tdo5}
vtee0 trim_ee_0 0 {vdd*tee0}
vtee1 trim_ee_1 0 {vdd*tee1}
vtee2 trim_ee_2 0 {vdd*tee2}
vtee3 trim_ee_3 0 {vdd*tee3}
vtee4 trim_ee_4 0 {vdd*tee4}
vtee5 trim_ee_5 0 {vdd*tee5}
vteo0 trim_eo_0 0 {vdd*teo0}
vteo1 trim_eo_1 0 {vdd*teo1}
vteo2 trim_eo_2 0 {vdd*teo2}
vteo3 trim_eo_3 0 {vdd*teo3}
vteo4 trim_eo_4 0 {vdd*teo4}
vteo5 trim_eo_5 0 {vdd*teo5}

* MUTED CTLE
* The sweep current between the summer inputs sees the CTLE loads, so the offset is read
* as the summer input voltage at which each latch output crosses zero. The current is
* ramped up and down in a slow transient that starts from power-up (uic), because the
* holding latches are bistable and the operating point often fails with mismatch. The mean
* of the two crossings cancels the delay of summer and latch.
vci ci 0 {vcc-0.5}
xctle ci ci inp inn 0 0 0 vdd vbn vcc vdd vss ctle
iin inp inn pwl(0 0 10n 0 11n -0.5m 13n 0.5m 15n -0.5m)

* CLOCK
* held static, so one phase tracks while the other holds
.param ck=-0.1
vcp cs_p 0 {0.66*vcc+ck}
vcn cs_n 0 {0.66*vcc-ck}
rcp cs_p clkp 50
rcn cs_n clkn 50

* DUT
xdfe inp inn clkp clkn de_p de_n do_p do_n ee_p ee_n eo_p eo_n ckp ckn sum_ep sum_en sum_op sum_on
+ 0 0 0 0 0
+ trim_de_0 trim_de_1 trim_de_2 trim_de_3 trim_de_4 trim_de_5 trim_do_0 trim_do_1 trim_do_2 trim_do_3 trim_do_4 trim_do_5 trim_ee_0 trim_ee_1 trim_ee_2 trim_ee_3 trim_ee_4 trim_ee_5 trim_eo_0 trim_eo_1 trim_eo_2 trim_eo_3 trim_eo_4 trim_eo_5
+ 0 0 0 0 0 0 vbn vgn vcc vdd vss rx_dfe

* DEMUX INPUT REPLICAS
.subckt dmx_in ip in vbn vcc
xq1 c1 ip e 0 npn13G2 Nx=1
xq2 c2 in e 0 npn13G2 Nx=1
xq3 e vbn et 0 npn13G2 Nx=2
xr3 et 0 0 rppd w=1e-6 l=0.5e-6 m=2 b=0
xr1 vcc c1 0 rppd w=4e-6 l=1.27e-6 m=1 b=0
xr2 vcc c2 0 rppd w=4e-6 l=1.27e-6 m=1 b=0
.ends
xlde de_p de_n vbn vcc dmx_in
xldo do_p do_n vbn vcc dmx_in
xlee ee_p ee_n vbn vcc dmx_in
xleo eo_p eo_n vbn vcc dmx_in

.control
echo "# latch trim offset_mv" > offset.txt
let code = vector(4) * 0
let off = vector(4) * 0
let off0 = vector(4) * 0
let slope = vector(4) * 0
let done = vector(4) * 0 - 99
let code1 = vector(4) * 0
set names = ( de do ee eo )

* SEARCH
* pass 0 at code 0, pass 1 sixteen codes toward zero for the slope, pass 2 at the
* predicted code, pass 3 one step further so the zero is bracketed
let pass = 0
while pass lt 4
  if pass eq 1
    let code = 16 - 32 * (off0 gt 0)
    let code1 = code
  end
  if pass eq 2
    let slope = (off - off0) / code1
    let code = floor(0.5 - off0 / slope)
    let code = code * (code ge -32) * (code le 31) + (-32) * (code lt -32) + 31 * (code gt 31)
  end
  if pass eq 3
    let dir = 1 - 2 * ((off * slope) gt 0)
    let code = code + dir
    let code = code * (code ge -32) * (code le 31) + (-32) * (code lt -32) + 31 * (code gt 31)
  end

  * codes to bits, two's complement
  let k = 0
  foreach lat de do ee eo
    let c = code[k]
    let u = c + 64 * (c lt 0)
    let i = 0
    while i lt 6
      let b = floor(u / 2) * 2
      let b = u - b
      let u = floor(u / 2)
      alterparam t{$lat}$&i = $&b
      let i = i + 1
    end
    let k = k + 1
  end

  * even phase tracks with ckn high, odd with ckp high
  foreach phase -0.1 0.1
    alterparam ck = $phase
    reset
    tran 20p 15n 0 20p uic
    let vin = v(inp) - v(inn)
    if $phase lt 0
      let dd = v(de_p) - v(de_n)
      let ed = v(ee_p) - v(ee_n)
      let k1 = 0
      let k2 = 2
    else
      let dd = v(do_p) - v(do_n)
      let ed = v(eo_p) - v(eo_n)
      let k1 = 1
      let k2 = 3
    end
    meas tran x1 when dd=0 cross=1 from=11n
    meas tran x2 when ed=0 cross=1 from=11n
    meas tran y1 when dd=0 cross=1 from=13n
    meas tran y2 when ed=0 cross=1 from=13n
    meas tran u1 find vin at=$&x1
    meas tran u2 find vin at=$&x2
    meas tran w1 find vin at=$&y1
    meas tran w2 find vin at=$&y2
    let v1 = (u1 + w1) / 2
    let v2 = (u2 + w2) / 2
    set sweep = $curplot
    setplot const
    let off = off + (vector(4) eq {$sweep}.k1) * ({$sweep}.v1 * 1e3 - off)
    let off = off + (vector(4) eq {$sweep}.k2) * ({$sweep}.v2 * 1e3 - off)
  end

  if pass eq 0
    let off0 = off
  end

  * record, skipping codes already measured
  let k = 0
  while k lt 4
    let c = code[k]
    let o = off[k]
    let seen = (pass eq 2) * (c eq 0 or c eq code1[k]) + (pass eq 3) * (c eq 0 or c eq code1[k] or c eq done[k])
    if seen eq 0
      echo "$&k $&c $&o" >> offset.txt
    end
    let k = k + 1
  end
  if pass eq 2
    let done = code
  end
  let pass = pass + 1
end

let offset_raw_mv = vecmax(abs(off0))
print offset_raw_mv
.endc
.end
