* am-to-pm from the pads through vga and ctle, zero-crossing delay over swing, code and att

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias vbn vgn vterm vcc vdd 0 bias

* SOURCE
* 50 ohm a side, AC-coupled, 15 ps edges, 4.5 UI of zeros and then ones
* 600 ps of zeros moved the spread by under 0.05 ps at tt for twice the CPU time
.param swing=0.8
vs s 0 pwl(0 0 15p {-swing} 300p {-swing} 315p {swing})
es sp 0 s 0 0.5
en sn 0 s 0 -0.5
rsp sp cp 50
rsn sn cn 50
ccp cp padp 10n
ccn cn padn 10n

* TERMINATION AND VGA
xterm padp padn tapp tapn vterm vcc 0 rx_term
xvga padp padn tapp tapn outp outn ta tb tpad ttap vbn vgn vcc vdd 0 vga
xdac k0 k1 k2 k3 k4 k5 att ta tb tpad ttap vgn vbn vdd 0 vga_dac

* CODES
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 ba=0
vk0 k0 0 {vdd*b0}
vk1 k1 0 {vdd*b1}
vk2 k2 0 {vdd*b2}
vk3 k3 0 {vdd*b3}
vk4 k4 0 {vdd*b4}
vk5 k5 0 {vdd*b5}
vatt att 0 {vdd*ba}

* CTLE
* code 3, the middle of its range, and 20 fF of wire a side from the VGA
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 0
vmu mute 0 0
xctle outp outn cop con c0 c1 c2 mute vbn vcc vdd 0 ctle
xcw1 outp 0 cparasitic C=20f
xcw2 outn 0 cparasitic C=20f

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
xse cop con vbn vcc 0 summer_in
xso cop con vbn vcc 0 summer_in
xcwo1 cop 0 cparasitic C=30f
xcwo2 con 0 cparasitic C=30f

.control
echo "# att code swing_mvppd delay_ps" > ampm.txt
foreach a 0 1
  alterparam ba = $a
  foreach code 0 16 32 48 63
    let rest = $code
    let bit = rest - 2*floor(rest/2)
    alterparam b0 = $&bit
    let rest = floor(rest/2)
    let bit = rest - 2*floor(rest/2)
    alterparam b1 = $&bit
    let rest = floor(rest/2)
    let bit = rest - 2*floor(rest/2)
    alterparam b2 = $&bit
    let rest = floor(rest/2)
    let bit = rest - 2*floor(rest/2)
    alterparam b3 = $&bit
    let rest = floor(rest/2)
    let bit = rest - 2*floor(rest/2)
    alterparam b4 = $&bit
    let rest = floor(rest/2)
    let bit = rest - 2*floor(rest/2)
    alterparam b5 = $&bit
    foreach mv 200 400 600 800 1000
      let sw = $mv/1000
      alterparam swing = $&sw
      reset
      tran 1p 400p
      let vin = v(sp)-v(sn)
      let vout = v(cop)-v(con)
      let t_in = -1
      let t_out = -1
      meas tran t_in when vin=0 rise=1 td=200p
      meas tran t_out when vout=0 rise=1 td=200p
      if t_in < 0 or t_out < 0
        echo "$a $code $mv nan" >> ampm.txt
      else
        let d = (t_out - t_in)*1e12
        echo "$a $code $mv $&d" >> ampm.txt
      end
      destroy all
    end
  end
end
.endc
.end
