* vga gain at 100 MHz over att and every code

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias vbn vgn vterm vcc vdd 0 bias

* SOURCE
* 50 ohm a side, AC-coupled so the pads keep the vterm common mode
vs s 0 dc 0 ac 1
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

* LOAD
* the CTLE at code 3 and 20 fF of wire a side
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 0
vmu mute 0 0
xctle outp outn cop con c0 c1 c2 mute vbn vcc vdd 0 ctle
xcw1 outp 0 cparasitic C=20f
xcw2 outn 0 cparasitic C=20f

.control
echo "# att code gain_db" > gain.txt
foreach a 0 1
  alterparam ba = $a
  let code = 0
  while code < 64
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
    ac lin 1 100meg 100meg
    let g = db((v(outp)-v(outn))/(v(padp)-v(padn)))
    echo "$a $&code $&g" >> gain.txt
    destroy all
    let code = code + 1
  end
end
.endc
.end
