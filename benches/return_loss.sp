* return_loss: differential input impedance at the pads, VGA input pairs as load

* SUPPLIES
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* BOARD SOURCE, CASE A
* Each case has its own termination and bias, so the two never share vterm.
vsa_p srca_p 0 ac 0.5
vsa_n srca_n 0 ac -0.5
rsa_p srca_p cpa_p 50
rsa_n srca_n cpa_n 50
cba_p cpa_p pada_p 1u
cba_n cpa_n pada_n 1u

* CASE A: PAD PAIR ON
xterma pada_p pada_n tapa_p tapa_n vterma vcc 0 rx_term
xbiasa vbna vgna vterma vcc vdd 0 bias
xwa_p pada_p 0 cparasitic C=20f
xwa_n pada_n 0 cparasitic C=20f
xwta_p tapa_p 0 cparasitic C=10f
xwta_n tapa_n 0 cparasitic C=10f
xvina pada_p pada_n tapa_p tapa_n vbna 0 vcc vga_input

* BOARD SOURCE, CASE B
vsb_p srcb_p 0 ac 0.5
vsb_n srcb_n 0 ac -0.5
rsb_p srcb_p cpb_p 50
rsb_n srcb_n cpb_n 50
cbb_p cpb_p padb_p 1u
cbb_n cpb_n padb_n 1u

* CASE B: TAP PAIR ON
xtermb padb_p padb_n tapb_p tapb_n vtermb vcc 0 rx_term
xbiasb vbnb vgnb vtermb vcc vdd 0 bias
xwb_p padb_p 0 cparasitic C=20f
xwb_n padb_n 0 cparasitic C=20f
xwtb_p tapb_p 0 cparasitic C=10f
xwtb_n tapb_n 0 cparasitic C=10f
xvinb padb_p padb_n tapb_p tapb_n 0 vbnb vcc vga_input

* VGA INPUT REPLICA
* Both degenerated pairs with their 1.5 mA tails, collectors on diode loads like the predistortion diodes.
.subckt vga_input inp inn tapp tapn bias_pad bias_tap vcc
xqpp colp inp epp 0 npn13G2 Nx=2
xqpn coln inn epn 0 npn13G2 Nx=2
xrpp epp tailp 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xrpn epn tailp 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xqtp colp tapp etp 0 npn13G2 Nx=2
xqtn coln tapn etn 0 npn13G2 Nx=2
xrtp etp tailt 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xrtn etn tailt 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xdp vcc vcc colp 0 npn13G2 Nx=2
xdn vcc vcc coln 0 npn13G2 Nx=2
xtp1 tailp bias_pad tep1 0 npn13G2 Nx=1
xtp2 tailp bias_pad tep2 0 npn13G2 Nx=1
xtp3 tailp bias_pad tep3 0 npn13G2 Nx=1
xrep1 tep1 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0
xrep2 tep2 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0
xrep3 tep3 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0
xtt1 tailt bias_tap tet1 0 npn13G2 Nx=1
xtt2 tailt bias_tap tet2 0 npn13G2 Nx=1
xtt3 tailt bias_tap tet3 0 npn13G2 Nx=1
xret1 tet1 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0
xret2 tet2 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0
xret3 tet3 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0
.ends vga_input

.control
op
print v(pada_p) v(vterma) v(padb_p) v(vtermb)

ac dec 30 100meg 8g

* DIFFERENTIAL IMPEDANCE
let ia = (v(srca_p) - v(cpa_p)) / 50
let ib = (v(srcb_p) - v(cpb_p)) / 50
let za = (v(pada_p) - v(pada_n)) / ia
let zb = (v(padb_p) - v(padb_n)) / ib
let rla = -20 * log10(mag((za - 100) / (za + 100)))
let rlb = -20 * log10(mag((zb - 100) / (zb + 100)))
let rl_pad_min_db = vecmin(rla)
let rl_tap_min_db = vecmin(rlb)
let npts = length(frequency)
let rl_8g_db = min(rla[npts - 1], rlb[npts - 1])
print rl_pad_min_db rl_tap_min_db rl_8g_db

* IMPEDANCE TABLE, WORSE CASE
if rl_pad_min_db <= rl_tap_min_db
  let zw = za
else
  let zw = zb
end
let zre = real(zw)
let zim = imag(zw)
let fhz = real(frequency)
echo "# freq_hz zre zim" > zin.txt
let k = 0
while k < npts
  let f_k = fhz[k]
  let re_k = zre[k]
  let im_k = zim[k]
  echo "$&f_k $&re_k $&im_k" >> zin.txt
  let k = k + 1
end
.endc
.end
