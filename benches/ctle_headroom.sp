* ctle headroom behind the real vga at the gain and swing extremes

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias vbn vgn vterm vcc vdd 0 bias

* SOURCE
* 50 ohm a side, AC-coupled, 15 ps edges, runs of 12 and single bits at 62.5 ps
.param swing=0.2
vs s 0 pwl(0 0 15p {-swing} 750p {-swing} 765p {swing} 1500p {swing} 1515p {-swing}
+ 1562p {-swing} 1577p {swing} 1625p {swing} 1640p {-swing} 1687p {-swing} 1702p {swing}
+ 1812p {swing} 1827p {-swing} 1937p {-swing} 1952p {swing} 2000p {swing} 2015p {-swing})
es sp 0 s 0 0.5
en sn 0 s 0 -0.5
rsp sp cp 50
rsn sn cn 50
ccp cp padp 10n
ccn cn padn 10n

* CODES
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 ba=0 c=0 mu=0
vk0 k0 0 {vdd*b0}
vk1 k1 0 {vdd*b1}
vk2 k2 0 {vdd*b2}
vk3 k3 0 {vdd*b3}
vk4 k4 0 {vdd*b4}
vk5 k5 0 {vdd*b5}
vatt att 0 {vdd*ba}
vc0 c0 0 {vdd*c}
vc1 c1 0 {vdd*c}
vc2 c2 0 {vdd*c}
vmu mute 0 {vdd*mu}

* FRONT END
xafe padp padn k0 k1 k2 k3 k4 k5 att c0 c1 c2 mute outp outn vterm vbn vgn vcc vdd 0 rx_afe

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

.include $ROOT/spice/rx_afe.spice

.control
set bcmax = -10
set vcemax = 0
set lvmax = 0
set odmax = 0
set lbmax = -10
set cmmin = 10
set cmmax = -10
set where_bc = none
set where_vce = none
set where_lv = none
echo "# att vga_code mvppd ctle_code mute bc_max vce_max lv_max out_diff_max" > headroom.txt

foreach a 0 1
  foreach k 0 63
    foreach mv 200 1000
      foreach cc 0 1
        foreach m 0 1
          alterparam ba = $a
          let bit = floor($k/32)
          alterparam b0 = $&bit
          alterparam b1 = $&bit
          alterparam b2 = $&bit
          alterparam b3 = $&bit
          alterparam b4 = $&bit
          alterparam b5 = $&bit
          let sw = $mv/1000
          alterparam swing = $&sw
          alterparam c = $cc
          alterparam mu = $m
          reset
          tran 1p 2100p
          if length(time) < 100
            echo "ctle_headroom: transient failed at att $a code $k $mv mVppd ctle $cc mute $m"
            quit 1
          end

          * npn13G2 base-collector and collector-emitter, every device of the ctle
          let vb1 = v(xafe.vga_p) - v(outn)
          let vb2 = v(xafe.vga_n) - v(outp)
          let vb3 = v(vbn) - v(xafe.xctle.e1)
          let vb4 = v(vbn) - v(xafe.xctle.e2)
          let vb5 = v(xafe.xctle.dcm) - v(outn)
          let vb6 = v(xafe.xctle.dcm) - v(outp)
          let vb7 = v(vbn) - v(xafe.xctle.d)
          let bc = vecmax(vb1)
          let x = vecmax(vb2)
          let bc = (bc + x + abs(bc - x))/2
          let x = vecmax(vb3)
          let bc = (bc + x + abs(bc - x))/2
          let x = vecmax(vb4)
          let bc = (bc + x + abs(bc - x))/2
          let x = vecmax(vb5)
          let bc = (bc + x + abs(bc - x))/2
          let x = vecmax(vb6)
          let bc = (bc + x + abs(bc - x))/2
          let x = vecmax(vb7)
          let bc = (bc + x + abs(bc - x))/2
          let vc1 = v(outn) - v(xafe.xctle.e1)
          let vc2 = v(outp) - v(xafe.xctle.e2)
          let vc3 = v(xafe.xctle.e1) - v(xafe.xctle.t1)
          let vc4 = v(xafe.xctle.e2) - v(xafe.xctle.t2)
          let vc5 = v(outn) - v(xafe.xctle.d1)
          let vc6 = v(outp) - v(xafe.xctle.d2)
          let vc7 = v(xafe.xctle.d) - v(xafe.xctle.t3)
          let ce = vecmax(vc1)
          let x = vecmax(vc2)
          let ce = (ce + x + abs(ce - x))/2
          let x = vecmax(vc3)
          let ce = (ce + x + abs(ce - x))/2
          let x = vecmax(vc4)
          let ce = (ce + x + abs(ce - x))/2
          let x = vecmax(vc5)
          let ce = (ce + x + abs(ce - x))/2
          let x = vecmax(vc6)
          let ce = (ce + x + abs(ce - x))/2
          let x = vecmax(vc7)
          let ce = (ce + x + abs(ce - x))/2

          * sg13_lv, every pair of terminals (bulks are vss or vdd, keeper gates vdd)
          let lv = vecmax(abs(v(vdd)))
          foreach n s1 s2 s3 sw1_0 sw1_1 sw1_2 sw2_0 sw2_1 sw2_2 g0 g1 g2 unmuted muted
            let x = vecmax(abs(v(xafe.xctle.$n)))
            let lv = (lv + x + abs(lv - x))/2
          end
          foreach n s1 s2 s3 unmuted muted
            let x = vecmax(abs(v(vdd) - v(xafe.xctle.$n)))
            let lv = (lv + x + abs(lv - x))/2
          end
          foreach n s1 s2
            let x = vecmax(abs(v(xafe.xctle.$n) - v(xafe.xctle.unmuted)))
            let lv = (lv + x + abs(lv - x))/2
          end
          let x = vecmax(abs(v(xafe.xctle.s3) - v(xafe.xctle.muted)))
          let lv = (lv + x + abs(lv - x))/2
          foreach n 0 1 2
            let x = vecmax(abs(v(xafe.xctle.sw1_$n) - v(xafe.xctle.g$n)))
            let lv = (lv + x + abs(lv - x))/2
            let x = vecmax(abs(v(xafe.xctle.sw2_$n) - v(xafe.xctle.g$n)))
            let lv = (lv + x + abs(lv - x))/2
            let x = vecmax(abs(v(xafe.xctle.sw1_$n) - v(xafe.xctle.sw2_$n)))
            let lv = (lv + x + abs(lv - x))/2
          end

          let od = vecmax(abs(v(outp) - v(outn)))
          let lb = vecmax(v(outp) - v(xse.cn))
          let x = vecmax(v(outn) - v(xse.cp))
          let lb = (lb + x + abs(lb - x))/2
          let cm = mean((v(outp) + v(outn))/2 - v(vcc))
          echo "$a $k $mv $cc $m $&bc $&ce $&lv $&od" >> headroom.txt
          if bc > $bcmax
            set bcmax = "$&bc"
            set where_bc = "$a $k $mv $cc $m"
          end
          if ce > $vcemax
            set vcemax = "$&ce"
            set where_vce = "$a $k $mv $cc $m"
          end
          if lv > $lvmax
            set lvmax = "$&lv"
            set where_lv = "$a $k $mv $cc $m"
          end
          if od > $odmax
            set odmax = "$&od"
          end
          if lb > $lbmax
            set lbmax = "$&lb"
          end
          if cm < $cmmin
            set cmmin = "$&cm"
          end
          if cm > $cmmax
            set cmmax = "$&cm"
          end
          destroy all
        end
      end
    end
  end
end

echo "worst cases (att, vga code, mVppd, ctle code 0 or 7, mute): base-collector $where_bc, Vce $where_vce, sg13_lv $where_lv"
echo "bc_forward_max_v = $bcmax"
echo "vce_max_v = $vcemax"
echo "lv_max_v = $lvmax"
echo "out_diff_max_v = $odmax"
echo "summer_bc_forward_max_v = $lbmax"
echo "out_cm_min_v = $cmmin"
echo "out_cm_max_v = $cmmax"
.endc
.end
