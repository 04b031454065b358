bias: settling of vbn, vgn and vterm after a supply ramp, with the lane's loads

* SUPPLIES
* Both ramp from 0 V in 1 ns from t=0, as in the lane start. The dc values serve the
* operating point that sets the pad coupling capacitors.
vcc vcc 0 dc {vcc} pwl(0 0 1n {vcc})
vdd vdd 0 dc {vdd} pwl(0 0 1n {vdd})
vcc_load vcc_load 0 dc {vcc} pwl(0 0 1n {vcc})
vdd_load vdd_load 0 dc {vdd} pwl(0 0 1n {vdd})

* DEVICE UNDER TEST
xdut vbn vgn vterm vcc vdd 0 bias

* PADS AND TERMINATION
* The board couples a quiet 50 ohm driver through 100 nF. The capacitors start at their mean
* voltage, the driver's zero less the pad common mode from the operating point, as in the lane.
vsrcp srcp 0 0
vsrcn srcn 0 0
rsrcp srcp drvp 50
rsrcn srcn drvn 50
cacp drvp padp 100n
cacn drvn padn 100n
xterm padp padn tapp tapn vterm vcc_load 0 rx_term

* VBN LOADS
* Every npn13G2 tail of the lane with its own emitter rppd, copied from the cell netlists.
* Switched emitter returns (ctle, div2) are taken as on. The collectors sit on vdd_load,
* close to the 0.3 to 1 V that the tails see in the lane.
.subckt tail_unit b c vss rl=0.5e-6
xq c b e vss npn13G2 Nx=1
xr e vss vss rppd w=1e-6 l={rl} m=1 b=0
.ends
.subckt tail_wide b c vss nx=4
xq c b e vss npn13G2 Nx={nx}
xr e vss vss rppd w=1e-6 l=0.5e-6 m={nx} b=0
.ends

* vga
xvga_t1 vbn vdd_load 0 tail_unit
xvga_t2 vbn vdd_load 0 tail_unit
* vga_dac pad-node cascodes, each over an nmos sink on vgn
xdac_qc1 vdd_load vbn dac_e1 0 npn13G2 Nx=1
xdac_mc1 dac_e1 vgn 0 0 sg13_lv_nmos w=1e-6 l=5e-6 ng=1 m=1
xdac_qc2 vdd_load vbn dac_e2 0 npn13G2 Nx=1
xdac_mc2 dac_e2 vgn 0 0 sg13_lv_nmos w=1e-6 l=5e-6 ng=1 m=1
* ctle
xctle_t1 vbn vdd_load 0 tail_wide nx=4
xctle_t2 vbn vdd_load 0 tail_wide nx=4
xctle_t3 vbn vdd_load 0 tail_wide nx=8
* clk_rx
xclk_t1 vbn vdd_load 0 tail_wide nx=4
xclk_t2 vbn vdd_load 0 tail_wide nx=10
* dfe_core
xdfe_t1 vbn vdd_load 0 tail_wide nx=6
xdfe_t2 vbn vdd_load 0 tail_wide nx=6
xdfe_t3 vbn vdd_load 0 tail_wide nx=4
xdfe_t4 vbn vdd_load 0 tail_wide nx=4
* cml_latch, two error latches
xerr_t1 vbn vdd_load 0 tail_wide nx=4
xerr_t2 vbn vdd_load 0 tail_wide nx=4

* div2, two of them
.subckt tails_div2 b c vss
x1 b c vss tail_unit rl=0.385e-6
x2 b c vss tail_unit rl=0.385e-6
x3 b c vss tail_unit
x4 b c vss tail_unit
x5 b c vss tail_unit
x6 b c vss tail_unit
x7 b c vss tail_unit
.ends
xdiv8_t vbn vdd_load 0 tails_div2
xdiv4_t vbn vdd_load 0 tails_div2

* demux2, two of them
.subckt tails_demux2 b c vss
x1 b c vss tail_unit
x2 b c vss tail_wide nx=2
.ends
xde_t vbn vdd_load 0 tails_demux2
xdo_t vbn vdd_load 0 tails_demux2

* demux2_2g, four of them
xe0_t vbn vdd_load 0 tail_unit rl=1.2e-6
xe1_t vbn vdd_load 0 tail_unit rl=1.2e-6
xo0_t vbn vdd_load 0 tail_unit rl=1.2e-6
xo1_t vbn vdd_load 0 tail_unit rl=1.2e-6

* err_retime, two of them
.subckt tails_retime b c vss
x1 b c vss tail_unit
x2 b c vss tail_unit rl=1.2e-6
x3 b c vss tail_unit rl=1.2e-6
x4 b c vss tail_unit rl=1.2e-6
.ends
xre_t vbn vdd_load 0 tails_retime
xro_t vbn vdd_load 0 tails_retime

* c2c, eleven of them
.subckt tails_c2c b c vss
x1 b c vss tail_unit rl=12e-6
x2 b c vss tail_unit rl=12e-6
.ends
xc2c_t1 vbn vdd_load 0 tails_c2c
xc2c_t2 vbn vdd_load 0 tails_c2c
xc2c_t3 vbn vdd_load 0 tails_c2c
xc2c_t4 vbn vdd_load 0 tails_c2c
xc2c_t5 vbn vdd_load 0 tails_c2c
xc2c_t6 vbn vdd_load 0 tails_c2c
xc2c_t7 vbn vdd_load 0 tails_c2c
xc2c_t8 vbn vdd_load 0 tails_c2c
xc2c_t9 vbn vdd_load 0 tails_c2c
xc2c_t10 vbn vdd_load 0 tails_c2c
xc2c_t11 vbn vdd_load 0 tails_c2c

* VGN LOADS
* Every other sg13_lv mirror device on vgn, sizes summed from the cell netlists, about
* 1360 um2 of gate in all. The drains sit on vdd_load, so every device is in saturation.
* vga_dac
xdac_1 vdd_load vgn 0 0 sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=448
* idac
xidac_1 vdd_load vgn 0 0 sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=252
xidac_2 vdd_load vgn 0 0 sg13_lv_nmos w=1e-6 l=1.6e-6 ng=1 m=63
xidac_3 vdd_load vgn 0 0 sg13_lv_nmos w=1e-6 l=2e-6 ng=1 m=4
xidac_4 vdd_load vgn 0 0 sg13_lv_nmos w=1e-6 l=5e-6 ng=1 m=63
xidac_5 vdd_load vgn 0 0 sg13_lv_nmos w=1e-6 l=16e-6 ng=1 m=2
* c2c, eleven of them
xc2c_g1 vdd_load vgn 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=198

.control
set num_threads=1

* PAD COMMON MODE
op
let pad_cm = v(vterm)
set pad_cm_text = "$&pad_cm"
let cap_ic = -pad_cm
alter @cacp[ic] = cap_ic
alter @cacn[ic] = cap_ic

* POWER-UP
tran 20p 60n uic

let t_full = 1n
meas tran vbn_end avg v(vbn) from=58n to=60n
meas tran vgn_end avg v(vgn) from=58n to=60n
meas tran vterm_end avg v(vterm) from=58n to=60n
meas tran icc avg i(vcc) from=58n to=60n
meas tran idd avg i(vdd) from=58n to=60n
meas tran vcc_end avg v(vcc) from=58n to=60n

* SETTLING
* Last time each node leaves its 1% band. A node that never goes above the band has no upper
* crossing, so that time stays at zero; the lower crossing must be found.
let upper = 1.01 * vbn_end
let lower = 0.99 * vbn_end
let t_up = 0
let t_low = -1
meas tran t_up when v(vbn)=$&upper cross=last
meas tran t_low when v(vbn)=$&lower cross=last
if t_low < 0
  echo "bias.sp: vbn never reaches its final band"
  quit 1
end
let settle_vbn_ns = (t_low - t_full) * 1e9
if t_up > t_low
  let settle_vbn_ns = (t_up - t_full) * 1e9
end

let upper = 1.01 * vgn_end
let lower = 0.99 * vgn_end
let t_up = 0
let t_low = -1
meas tran t_up when v(vgn)=$&upper cross=last
meas tran t_low when v(vgn)=$&lower cross=last
if t_low < 0
  echo "bias.sp: vgn never reaches its final band"
  quit 1
end
let settle_vgn_ns = (t_low - t_full) * 1e9
if t_up > t_low
  let settle_vgn_ns = (t_up - t_full) * 1e9
end

let upper = 1.01 * vterm_end
let lower = 0.99 * vterm_end
let t_up = 0
let t_low = -1
meas tran t_up when v(vterm)=$&upper cross=last
meas tran t_low when v(vterm)=$&lower cross=last
if t_low < 0
  echo "bias.sp: vterm never reaches its final band"
  quit 1
end
let settle_vterm_ns = (t_low - t_full) * 1e9
if t_up > t_low
  let settle_vterm_ns = (t_up - t_full) * 1e9
end

let settle_max_ns = settle_vbn_ns
if settle_vgn_ns > settle_max_ns
  let settle_max_ns = settle_vgn_ns
end
if settle_vterm_ns > settle_max_ns
  let settle_max_ns = settle_vterm_ns
end

let ivcc_ma = -icc * 1e3
let ivdd_ma = -idd * 1e3
echo "settle_vbn_ns = $&settle_vbn_ns"
echo "settle_vgn_ns = $&settle_vgn_ns"
echo "settle_vterm_ns = $&settle_vterm_ns"
echo "settle_max_ns = $&settle_max_ns"
echo "vbn_v = $&vbn_end"
echo "vgn_v = $&vgn_end"
echo "vterm_v = $&vterm_end"
let vterm_drop = vcc_end - vterm_end
echo "vterm_drop_v = $&vterm_drop"
echo "pad_cm_v = $pad_cm_text"
echo "ivcc_ma = $&ivcc_ma"
echo "ivdd_ma = $&ivdd_ma"
.endc
.end
