c2c: 2 GHz clock converter, duty cycle, delay and supply current

* SUPPLIES
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccdut vccdut 0 {vcc}
vdddut vdddut 0 {vdd}

* BIAS REPLICAS
rbn vcc vbn 3.1k
xqbn vbn vbn ebn 0 npn13G2 Nx=1
xrbn ebn 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0
rgn vdd vgn 70k
xmgn vgn vgn 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* CML CLOCK SOURCE
* 300 ohm per side stands for the load resistors of the CML stage that drives the c2c.
vsp sp 0 pulse({vcc-0.3} {vcc-0.1} 100p 25p 25p 225p 500p)
vsn sn 0 pulse({vcc-0.1} {vcc-0.3} 100p 25p 25p 225p 500p)
rsp sp inp 300
rsn sn inn 300

* DEVICE UNDER TEST
xdut inp inn ck vbn vgn vccdut vdddut 0 c2c

* LOAD
xdiv ck vdd q qn vdd 0 cmos_div2
cwire ck 0 20f

.control
tran 0.5p 4.2n

meas tran tin_r when v(inp)=v(inn) rise=5
meas tran tin_f when v(inp)=v(inn) fall=5
meas tran tout_r when v(ck)={vdd/2} rise=5
meas tran tout_f when v(ck)={vdd/2} fall=5
meas tran tout_r2 when v(ck)={vdd/2} rise=6
meas tran icc avg i(vccdut) from=2.1n to=4.1n
meas tran idd avg i(vdddut) from=2.1n to=4.1n

let delay_ps = (tout_r - tin_r) * 1e12
let delay_fall_ps = (tout_f - tin_f) * 1e12
let duty_pct = 100 * (tout_f - tout_r) / (tout_r2 - tout_r)
let ivcc_ma = -icc * 1e3
let ivdd_ma = -idd * 1e3
echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_pct = $&duty_pct"
echo "ivcc_ma = $&ivcc_ma"
echo "ivdd_ma = $&ivdd_ma"
.endc
.end
