demux bench: rx_demux on data-latch-like PRBS7 sources

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias vbn vgn vterm vcc vdd 0 bias

* 8 GHZ CLOCK AT LATCH LEVEL
vckp ckp_s 0 pulse({vcc-1.05} {vcc-0.85} 20p 20p 20p 42.5p 125p)
vckn ckn_s 0 pulse({vcc-0.85} {vcc-1.05} 20p 20p 20p 42.5p 125p)
rckp ckp_s ckp 50
rckn ckn_s ckn 50

* DATA AND ERROR LATCH OUTPUTS
* Each output moves 18 ps after its latch starts tracking, so it is valid only around its own hold phase.
vdep de_ps 0 pwl(0.0p {vcc-0.3} 225.5p {vcc-0.3} 245.5p {vcc-0.1} 350.5p {vcc-0.1} 370.5p {vcc-0.3} 600.5p {vcc-0.3} 620.5p {vcc-0.1} 725.5p {vcc-0.1} 745.5p {vcc-0.3} 975.5p {vcc-0.3} 995.5p {vcc-0.1} 1225.5p {vcc-0.1} 1245.5p {vcc-0.3} 1350.5p {vcc-0.3} 1370.5p {vcc-0.1} 1600.5p {vcc-0.1} 1620.5p {vcc-0.3} 1725.5p {vcc-0.3} 1745.5p {vcc-0.1} 1850.5p {vcc-0.1} 1870.5p {vcc-0.3} 1975.5p {vcc-0.3} 1995.5p {vcc-0.1} 2225.5p {vcc-0.1} 2245.5p {vcc-0.3} 2350.5p {vcc-0.3} 2370.5p {vcc-0.1} 2850.5p {vcc-0.1} 2870.5p {vcc-0.3} 2975.5p {vcc-0.3} 2995.5p {vcc-0.1} 3225.5p {vcc-0.1} 3245.5p {vcc-0.3} 3600.5p {vcc-0.3} 3620.5p {vcc-0.1} 3850.5p {vcc-0.1} 3870.5p {vcc-0.3} 3975.5p {vcc-0.3} 3995.5p {vcc-0.1} 4100.5p {vcc-0.1} 4120.5p {vcc-0.3} 4350.5p {vcc-0.3} 4370.5p {vcc-0.1} 4475.5p {vcc-0.1} 4495.5p {vcc-0.3} 4600.5p {vcc-0.3} 4620.5p {vcc-0.1} 4975.5p {vcc-0.1} 4995.5p {vcc-0.3} 5100.5p {vcc-0.3} 5120.5p {vcc-0.1} 5475.5p {vcc-0.1} 5495.5p {vcc-0.3} 5725.5p {vcc-0.3} 5745.5p {vcc-0.1})
vden de_ns 0 pwl(0.0p {vcc-0.1} 225.5p {vcc-0.1} 245.5p {vcc-0.3} 350.5p {vcc-0.3} 370.5p {vcc-0.1} 600.5p {vcc-0.1} 620.5p {vcc-0.3} 725.5p {vcc-0.3} 745.5p {vcc-0.1} 975.5p {vcc-0.1} 995.5p {vcc-0.3} 1225.5p {vcc-0.3} 1245.5p {vcc-0.1} 1350.5p {vcc-0.1} 1370.5p {vcc-0.3} 1600.5p {vcc-0.3} 1620.5p {vcc-0.1} 1725.5p {vcc-0.1} 1745.5p {vcc-0.3} 1850.5p {vcc-0.3} 1870.5p {vcc-0.1} 1975.5p {vcc-0.1} 1995.5p {vcc-0.3} 2225.5p {vcc-0.3} 2245.5p {vcc-0.1} 2350.5p {vcc-0.1} 2370.5p {vcc-0.3} 2850.5p {vcc-0.3} 2870.5p {vcc-0.1} 2975.5p {vcc-0.1} 2995.5p {vcc-0.3} 3225.5p {vcc-0.3} 3245.5p {vcc-0.1} 3600.5p {vcc-0.1} 3620.5p {vcc-0.3} 3850.5p {vcc-0.3} 3870.5p {vcc-0.1} 3975.5p {vcc-0.1} 3995.5p {vcc-0.3} 4100.5p {vcc-0.3} 4120.5p {vcc-0.1} 4350.5p {vcc-0.1} 4370.5p {vcc-0.3} 4475.5p {vcc-0.3} 4495.5p {vcc-0.1} 4600.5p {vcc-0.1} 4620.5p {vcc-0.3} 4975.5p {vcc-0.3} 4995.5p {vcc-0.1} 5100.5p {vcc-0.1} 5120.5p {vcc-0.3} 5475.5p {vcc-0.3} 5495.5p {vcc-0.1} 5725.5p {vcc-0.1} 5745.5p {vcc-0.3})
rdep de_ps de_p 100
rden de_ns de_n 100
vdop do_ps 0 pwl(0.0p {vcc-0.3} 663.0p {vcc-0.3} 683.0p {vcc-0.1} 788.0p {vcc-0.1} 808.0p {vcc-0.3} 1413.0p {vcc-0.3} 1433.0p {vcc-0.1} 1663.0p {vcc-0.1} 1683.0p {vcc-0.3} 2163.0p {vcc-0.3} 2183.0p {vcc-0.1} 2288.0p {vcc-0.1} 2308.0p {vcc-0.3} 2413.0p {vcc-0.3} 2433.0p {vcc-0.1} 2538.0p {vcc-0.1} 2558.0p {vcc-0.3} 2913.0p {vcc-0.3} 2933.0p {vcc-0.1} 3413.0p {vcc-0.1} 3433.0p {vcc-0.3} 3663.0p {vcc-0.3} 3683.0p {vcc-0.1} 3788.0p {vcc-0.1} 3808.0p {vcc-0.3} 4163.0p {vcc-0.3} 4183.0p {vcc-0.1} 4288.0p {vcc-0.1} 4308.0p {vcc-0.3} 4413.0p {vcc-0.3} 4433.0p {vcc-0.1} 4663.0p {vcc-0.1} 4683.0p {vcc-0.3} 4913.0p {vcc-0.3} 4933.0p {vcc-0.1} 5288.0p {vcc-0.1} 5308.0p {vcc-0.3} 5413.0p {vcc-0.3} 5433.0p {vcc-0.1} 5538.0p {vcc-0.1} 5558.0p {vcc-0.3} 5663.0p {vcc-0.3} 5683.0p {vcc-0.1} 5788.0p {vcc-0.1} 5808.0p {vcc-0.3})
vdon do_ns 0 pwl(0.0p {vcc-0.1} 663.0p {vcc-0.1} 683.0p {vcc-0.3} 788.0p {vcc-0.3} 808.0p {vcc-0.1} 1413.0p {vcc-0.1} 1433.0p {vcc-0.3} 1663.0p {vcc-0.3} 1683.0p {vcc-0.1} 2163.0p {vcc-0.1} 2183.0p {vcc-0.3} 2288.0p {vcc-0.3} 2308.0p {vcc-0.1} 2413.0p {vcc-0.1} 2433.0p {vcc-0.3} 2538.0p {vcc-0.3} 2558.0p {vcc-0.1} 2913.0p {vcc-0.1} 2933.0p {vcc-0.3} 3413.0p {vcc-0.3} 3433.0p {vcc-0.1} 3663.0p {vcc-0.1} 3683.0p {vcc-0.3} 3788.0p {vcc-0.3} 3808.0p {vcc-0.1} 4163.0p {vcc-0.1} 4183.0p {vcc-0.3} 4288.0p {vcc-0.3} 4308.0p {vcc-0.1} 4413.0p {vcc-0.1} 4433.0p {vcc-0.3} 4663.0p {vcc-0.3} 4683.0p {vcc-0.1} 4913.0p {vcc-0.1} 4933.0p {vcc-0.3} 5288.0p {vcc-0.3} 5308.0p {vcc-0.1} 5413.0p {vcc-0.1} 5433.0p {vcc-0.3} 5538.0p {vcc-0.3} 5558.0p {vcc-0.1} 5663.0p {vcc-0.1} 5683.0p {vcc-0.3} 5788.0p {vcc-0.3} 5808.0p {vcc-0.1})
rdop do_ps do_p 100
rdon do_ns do_n 100
veep ee_ps 0 pwl(0.0p {vcc-0.3} 225.5p {vcc-0.3} 245.5p {vcc-0.1} 350.5p {vcc-0.1} 370.5p {vcc-0.3} 600.5p {vcc-0.3} 620.5p {vcc-0.1} 725.5p {vcc-0.1} 745.5p {vcc-0.3} 975.5p {vcc-0.3} 995.5p {vcc-0.1} 1225.5p {vcc-0.1} 1245.5p {vcc-0.3} 1350.5p {vcc-0.3} 1370.5p {vcc-0.1} 1600.5p {vcc-0.1} 1620.5p {vcc-0.3} 1725.5p {vcc-0.3} 1745.5p {vcc-0.1} 1850.5p {vcc-0.1} 1870.5p {vcc-0.3} 1975.5p {vcc-0.3} 1995.5p {vcc-0.1} 2225.5p {vcc-0.1} 2245.5p {vcc-0.3} 2350.5p {vcc-0.3} 2370.5p {vcc-0.1} 2850.5p {vcc-0.1} 2870.5p {vcc-0.3} 2975.5p {vcc-0.3} 2995.5p {vcc-0.1} 3225.5p {vcc-0.1} 3245.5p {vcc-0.3} 3600.5p {vcc-0.3} 3620.5p {vcc-0.1} 3850.5p {vcc-0.1} 3870.5p {vcc-0.3} 3975.5p {vcc-0.3} 3995.5p {vcc-0.1} 4100.5p {vcc-0.1} 4120.5p {vcc-0.3} 4350.5p {vcc-0.3} 4370.5p {vcc-0.1} 4475.5p {vcc-0.1} 4495.5p {vcc-0.3} 4600.5p {vcc-0.3} 4620.5p {vcc-0.1} 4975.5p {vcc-0.1} 4995.5p {vcc-0.3} 5100.5p {vcc-0.3} 5120.5p {vcc-0.1} 5475.5p {vcc-0.1} 5495.5p {vcc-0.3} 5725.5p {vcc-0.3} 5745.5p {vcc-0.1})
veen ee_ns 0 pwl(0.0p {vcc-0.1} 225.5p {vcc-0.1} 245.5p {vcc-0.3} 350.5p {vcc-0.3} 370.5p {vcc-0.1} 600.5p {vcc-0.1} 620.5p {vcc-0.3} 725.5p {vcc-0.3} 745.5p {vcc-0.1} 975.5p {vcc-0.1} 995.5p {vcc-0.3} 1225.5p {vcc-0.3} 1245.5p {vcc-0.1} 1350.5p {vcc-0.1} 1370.5p {vcc-0.3} 1600.5p {vcc-0.3} 1620.5p {vcc-0.1} 1725.5p {vcc-0.1} 1745.5p {vcc-0.3} 1850.5p {vcc-0.3} 1870.5p {vcc-0.1} 1975.5p {vcc-0.1} 1995.5p {vcc-0.3} 2225.5p {vcc-0.3} 2245.5p {vcc-0.1} 2350.5p {vcc-0.1} 2370.5p {vcc-0.3} 2850.5p {vcc-0.3} 2870.5p {vcc-0.1} 2975.5p {vcc-0.1} 2995.5p {vcc-0.3} 3225.5p {vcc-0.3} 3245.5p {vcc-0.1} 3600.5p {vcc-0.1} 3620.5p {vcc-0.3} 3850.5p {vcc-0.3} 3870.5p {vcc-0.1} 3975.5p {vcc-0.1} 3995.5p {vcc-0.3} 4100.5p {vcc-0.3} 4120.5p {vcc-0.1} 4350.5p {vcc-0.1} 4370.5p {vcc-0.3} 4475.5p {vcc-0.3} 4495.5p {vcc-0.1} 4600.5p {vcc-0.1} 4620.5p {vcc-0.3} 4975.5p {vcc-0.3} 4995.5p {vcc-0.1} 5100.5p {vcc-0.1} 5120.5p {vcc-0.3} 5475.5p {vcc-0.3} 5495.5p {vcc-0.1} 5725.5p {vcc-0.1} 5745.5p {vcc-0.3})
reep ee_ps ee_p 100
reen ee_ns ee_n 100
veop eo_ps 0 pwl(0.0p {vcc-0.3} 663.0p {vcc-0.3} 683.0p {vcc-0.1} 788.0p {vcc-0.1} 808.0p {vcc-0.3} 1413.0p {vcc-0.3} 1433.0p {vcc-0.1} 1663.0p {vcc-0.1} 1683.0p {vcc-0.3} 2163.0p {vcc-0.3} 2183.0p {vcc-0.1} 2288.0p {vcc-0.1} 2308.0p {vcc-0.3} 2413.0p {vcc-0.3} 2433.0p {vcc-0.1} 2538.0p {vcc-0.1} 2558.0p {vcc-0.3} 2913.0p {vcc-0.3} 2933.0p {vcc-0.1} 3413.0p {vcc-0.1} 3433.0p {vcc-0.3} 3663.0p {vcc-0.3} 3683.0p {vcc-0.1} 3788.0p {vcc-0.1} 3808.0p {vcc-0.3} 4163.0p {vcc-0.3} 4183.0p {vcc-0.1} 4288.0p {vcc-0.1} 4308.0p {vcc-0.3} 4413.0p {vcc-0.3} 4433.0p {vcc-0.1} 4663.0p {vcc-0.1} 4683.0p {vcc-0.3} 4913.0p {vcc-0.3} 4933.0p {vcc-0.1} 5288.0p {vcc-0.1} 5308.0p {vcc-0.3} 5413.0p {vcc-0.3} 5433.0p {vcc-0.1} 5538.0p {vcc-0.1} 5558.0p {vcc-0.3} 5663.0p {vcc-0.3} 5683.0p {vcc-0.1} 5788.0p {vcc-0.1} 5808.0p {vcc-0.3})
veon eo_ns 0 pwl(0.0p {vcc-0.1} 663.0p {vcc-0.1} 683.0p {vcc-0.3} 788.0p {vcc-0.3} 808.0p {vcc-0.1} 1413.0p {vcc-0.1} 1433.0p {vcc-0.3} 1663.0p {vcc-0.3} 1683.0p {vcc-0.1} 2163.0p {vcc-0.1} 2183.0p {vcc-0.3} 2288.0p {vcc-0.3} 2308.0p {vcc-0.1} 2413.0p {vcc-0.1} 2433.0p {vcc-0.3} 2538.0p {vcc-0.3} 2558.0p {vcc-0.1} 2913.0p {vcc-0.1} 2933.0p {vcc-0.3} 3413.0p {vcc-0.3} 3433.0p {vcc-0.1} 3663.0p {vcc-0.1} 3683.0p {vcc-0.3} 3788.0p {vcc-0.3} 3808.0p {vcc-0.1} 4163.0p {vcc-0.1} 4183.0p {vcc-0.3} 4288.0p {vcc-0.3} 4308.0p {vcc-0.1} 4413.0p {vcc-0.1} 4433.0p {vcc-0.3} 4663.0p {vcc-0.3} 4683.0p {vcc-0.1} 4913.0p {vcc-0.1} 4933.0p {vcc-0.3} 5288.0p {vcc-0.3} 5308.0p {vcc-0.1} 5413.0p {vcc-0.1} 5433.0p {vcc-0.3} 5538.0p {vcc-0.3} 5558.0p {vcc-0.1} 5663.0p {vcc-0.1} 5683.0p {vcc-0.3} 5788.0p {vcc-0.3} 5808.0p {vcc-0.1})
reop eo_ps eo_p 100
reon eo_ns eo_n 100

* RESET
* rstn crosses VDD/2 20 ps after a rising 8 GHz edge, away from the release instants that change the ck2 phase.
vrst rstn_s 0 pwl(0 0 275p 0 325p {vdd})
rrst rstn_s rstn 200

* DEVICE UNDER TEST
xdut de_p de_n do_p do_n ee_p ee_n eo_p eo_n ckp ckn rstn b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n
+ ck2_p ck2_n err_e_p err_e_n err_o_p err_o_n vbn vgn vcc vdd 0 rx_demux

* CML-TO-CMOS CONVERTERS AS LOADS
* As in rx_lane. Each drives about 16 fF, the input of its first CMOS stage and the wire.
xc2c_b0 b0_p b0_n b0 vbn vgn vcc vdd 0 c2c
xc2c_b1 b1_p b1_n b1 vbn vgn vcc vdd 0 c2c
xc2c_b2 b2_p b2_n b2 vbn vgn vcc vdd 0 c2c
xc2c_b3 b3_p b3_n b3 vbn vgn vcc vdd 0 c2c
xc2c_b4 b4_p b4_n b4 vbn vgn vcc vdd 0 c2c
xc2c_b5 b5_p b5_n b5 vbn vgn vcc vdd 0 c2c
xc2c_b6 b6_p b6_n b6 vbn vgn vcc vdd 0 c2c
xc2c_b7 b7_p b7_n b7 vbn vgn vcc vdd 0 c2c
xc2c_ck2 ck2_p ck2_n ck2 vbn vgn vcc vdd 0 c2c
xc2c_err_e err_e_p err_e_n err_e vbn vgn vcc vdd 0 c2c
xc2c_err_o err_o_p err_o_n err_o vbn vgn vcc vdd 0 c2c
cb0 b0 0 16f
cb1 b1 0 16f
cb2 b2 0 16f
cb3 b3 0 16f
cb4 b4 0 16f
cb5 b5 0 16f
cb6 b6 0 16f
cb7 b7 0 16f
cck2 ck2 0 16f
cerr_e err_e 0 16f
cerr_o err_o 0 16f

.include $ROOT/spice/rx_demux.spice

.tran 2p 6000p

.control
run
let vde = v(xdut.xde.fp) - v(xdut.xde.fn)
let vce = v(xdut.c4m_p) - v(xdut.c4m_n)
let vdo = v(xdut.xdo.fp) - v(xdut.xdo.fn)
let vco = v(xdut.c4s_p) - v(xdut.c4s_n)
let vck2 = v(ck2_p) - v(ck2_n)
let vb0 = v(b0_p) - v(b0_n)
let vb1 = v(b1_p) - v(b1_n)
let vb2 = v(b2_p) - v(b2_n)
let vb3 = v(b3_p) - v(b3_n)
let vb4 = v(b4_p) - v(b4_n)
let vb5 = v(b5_p) - v(b5_n)
let vb6 = v(b6_p) - v(b6_n)
let vb7 = v(b7_p) - v(b7_n)
let vee = v(err_e_p) - v(err_e_n)
let veo = v(err_o_p) - v(err_o_n)

* WORK IN A SMALL PLOT
* Name lookups in the transient plot search every node of the deck, so the loops run on copies.
setplot new
let tv = tran1.time
let vde = tran1.vde
let vce = tran1.vce
let vdo = tran1.vdo
let vco = tran1.vco
let vck2 = tran1.vck2
let vb0 = tran1.vb0
let vb1 = tran1.vb1
let vb2 = tran1.vb2
let vb3 = tran1.vb3
let vb4 = tran1.vb4
let vb5 = tran1.vb5
let vb6 = tran1.vb6
let vb7 = tran1.vb7
let vee = tran1.vee
let veo = tran1.veo
let npts = length(tv)

* CROSSINGS OF THE FRONT LATCH OUTPUT AND ITS 4 GHZ CLOCK
let margin = 1
let side = 0
while side < 2
  if side = 0
    let vd = vde
    let vk = vce
  else
    let vd = vdo
    let vk = vco
  end
  let td = vector(200)
  let tk = vector(200)
  let nd = 0
  let nk = 0
  let i = 1
  while i < npts
    let j = i - 1
    if tv[i] > 1400p
      if vd[j] * vd[i] < 0
        let td[nd] = tv[j] - vd[j] * (tv[i] - tv[j]) / (vd[i] - vd[j])
        let nd = nd + 1
      end
      if vk[j] * vk[i] < 0
        let tk[nk] = tv[j] - vk[j] * (tv[i] - tv[j]) / (vk[i] - vk[j])
        let nk = nk + 1
      end
    end
    let i = i + 1
  end

* NEAREST DATA EDGE TO EVERY SAMPLING EDGE
* Both edges of the 4 GHz clock close a latch, so every crossing counts.
  let k = 0
  while k < nk
    if tk[k] > 1600p
      if tk[k] < 5800p
        let m = 0
        while m < nd
          let gap = abs(td[m] - tk[k])
          if gap < margin
            let margin = gap
          end
          let m = m + 1
        end
      end
    end
    let k = k + 1
  end
  let side = side + 1
end
let margin_ps = margin * 1e12

* EXPECTED BITS
compose prbs values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1

* BRANCHES AFTER EVERY RISING CK2 EDGE
let vc = vck2
let br0 = vb0
let br1 = vb1
let br2 = vb2
let br3 = vb3
let br4 = vb4
let br5 = vb5
let br6 = vb6
let br7 = vb7
let bre = vee
let bro = veo
let errors = 0
let checked = 0
let first = 0
let i = 1
while i < npts
  let j = i - 1
  if tv[i] > 1600p
    if tv[i] < 5740p
      if vc[j] < 0
        if vc[i] >= 0
          let edge = tv[j] - vc[j] * (tv[i] - tv[j]) / (vc[i] - vc[j])
          if first = 0
            let first = edge
          end
          let rise = floor((edge - 657p) / 125p + 0.5)
          let base = 2 * rise + 2
          let s = i
          while tv[s] < edge + 250p
            let s = s + 1
          end
          let index = base + 0
          if (br0[s] > 0) <> (prbs[index] > 0.5)
            let errors = errors + 1
          end
          let index = base + 1
          if (br1[s] > 0) <> (prbs[index] > 0.5)
            let errors = errors + 1
          end
          let index = base + 2
          if (br2[s] > 0) <> (prbs[index] > 0.5)
            let errors = errors + 1
          end
          let index = base + 3
          if (br3[s] > 0) <> (prbs[index] > 0.5)
            let errors = errors + 1
          end
          let index = base + 4
          if (br4[s] > 0) <> (prbs[index] > 0.5)
            let errors = errors + 1
          end
          let index = base + 5
          if (br5[s] > 0) <> (prbs[index] > 0.5)
            let errors = errors + 1
          end
          let index = base + 6
          if (br6[s] > 0) <> (prbs[index] > 0.5)
            let errors = errors + 1
          end
          let index = base + 7
          if (br7[s] > 0) <> (prbs[index] > 0.5)
            let errors = errors + 1
          end
          let index = base + 6
          if (bre[s] > 0) <> (prbs[index] > 0.5)
            let errors = errors + 1
          end
          let index = base + 7
          if (bro[s] > 0) <> (prbs[index] > 0.5)
            let errors = errors + 1
          end
          let checked = checked + 10
        end
      end
    end
  end
  let i = i + 1
end
let ck2_first_ps = (first - 300p) * 1e12

echo "margin_ps = $&margin_ps"
echo "errors = $&errors"
echo "bits = $&checked"
echo "ck2_first_ps = $&ck2_first_ps"
.endc
