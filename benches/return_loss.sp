* return_loss: differential input impedance at the pads of the whole front end

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias vbn vgn vterm vcc vdd 0 bias

* BOARD SOURCE
* 50 ohm a side, AC-coupled, so the pads keep the vterm common mode
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5
rsp srcp cpp 50
rsn srcn cpn 50
cbp cpp padp 1u
cbn cpn padn 1u

* FRONT END
* termination, VGA with its DAC tails, and the CTLE, as in the lane
.include $ROOT/spice/rx_afe.spice
xafe padp padn k0 k1 k2 k3 k4 k5 att c0 c1 c2 mute ctle_p ctle_n vterm vbn vgn vcc vdd 0 rx_afe

* CTLE LOAD
* wire to the summers, whose input pairs do not reach back to the pads
xcw1 ctle_p 0 cparasitic C=30f
xcw2 ctle_n 0 cparasitic C=30f

* CODES
* CTLE at the lane's code 5
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 ba=0
vk0 k0 0 {vdd*b0}
vk1 k1 0 {vdd*b1}
vk2 k2 0 {vdd*b2}
vk3 k3 0 {vdd*b3}
vk4 k4 0 {vdd*b4}
vk5 k5 0 {vdd*b5}
vatt att 0 {vdd*ba}
vc0 c0 0 {vdd}
vc1 c1 0 0
vc2 c2 0 {vdd}
vmu mute 0 0

.control
* the lane's codes first, then both ends of the fine code in each att setting
compose att_list values 0 0 0 1 1
compose code_list values 40 0 63 0 63
echo "# att code freq_hz zre zim" > zin.txt
foreach case 0 1 2 3 4
  let a = att_list[$case]
  let code = code_list[$case]
  alterparam ba = $&a
  let rest = code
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
  reset
  ac dec 30 100meg 8g

  * DIFFERENTIAL IMPEDANCE
  let i_in = (v(srcp) - v(cpp)) / 50
  let z = (v(padp) - v(padn)) / i_in
  let rl = -20 * log10(mag((z - 100) / (z + 100)))
  let rl_min = vecmin(rl)
  let att_now = a
  let code_now = code
  echo "# case $case: att $&att_now, code $&code_now"
  echo "rl_case{$case}_db = $&rl_min"

  * IMPEDANCE TABLE
  let zre = real(z)
  let zim = imag(z)
  let fhz = real(frequency)
  let npts = length(fhz)
  let k = 0
  while k < npts
    let f_k = fhz[k]
    let re_k = zre[k]
    let im_k = zim[k]
    echo "$&att_now $&code_now $&f_k $&re_k $&im_k" >> zin.txt
    let k = k + 1
  end
  destroy all
end
.endc
.end
