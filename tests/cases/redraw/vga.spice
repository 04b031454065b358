* vga as netlisted by xschem from the label-only schematic of commit e899ae5, before the redraw
.subckt vga padp padn tapp tapn outp outn ta tb tpad ttap vbn vgn vcc vdd vss
*.PININFO padp:I padn:I tapp:I tapn:I outp:O outn:O ta:B tb:B tpad:B ttap:B vbn:I vgn:I vcc:B vdd:B vss:B
XQ1 xa padp ep1 vss npn13G2 Nx=1
XQ2 xb padn ep2 vss npn13G2 Nx=1
XR1 ep1 tpad vss rppd w=2e-6 l=1.26e-6 m=1 b=0
XR2 ep2 tpad vss rppd w=2e-6 l=1.26e-6 m=1 b=0
XQ3 xa tapp et1 vss npn13G2 Nx=1
XQ4 xb tapn et2 vss npn13G2 Nx=1
XR3 et1 ttap vss rppd w=2e-6 l=1.26e-6 m=1 b=0
XR4 et2 ttap vss rppd w=2e-6 l=1.26e-6 m=1 b=0
XQ13 xb padp padp vss npn13G2 Nx=1
XQ14 xa padn padn vss npn13G2 Nx=1
XQ15 xb tapp tapp vss npn13G2 Nx=1
XQ16 xa tapn tapn vss npn13G2 Nx=1
XQ5 vcc vcc xa vss npn13G2 Nx=1
XQ6 vcc vcc xb vss npn13G2 Nx=1
XQ11 ba vbn sa vss npn13G2 Nx=1
XQ12 bb vbn sb vss npn13G2 Nx=1
XR7 sa vss vss rppd w=1e-6 l=0.5e-6 m=1 b=0
XR8 sb vss vss rppd w=1e-6 l=0.5e-6 m=1 b=0
XR9 xa ba vss rppd w=1e-6 l=1.3e-6 m=1 b=0
XR10 xb bb vss rppd w=1e-6 l=1.3e-6 m=1 b=0
XQ7 outn xb ta vss npn13G2 Nx=4
XQ8 outp xa ta vss npn13G2 Nx=4
XQ9 outp xb tb vss npn13G2 Nx=4
XQ10 outn xa tb vss npn13G2 Nx=4
XR5 vcc outp vss rppd w=2e-6 l=1.45e-6 m=1 b=0
XR6 vcc outn vss rppd w=2e-6 l=1.45e-6 m=1 b=0
XC1 outp vss cparasitic C=10f
XC2 outn vss cparasitic C=10f
XC3 xa vss cparasitic C=5f
XC4 xb vss cparasitic C=5f
XC5 ta vss cparasitic C=8f
XC6 tb vss cparasitic C=8f
XC7 tpad vss cparasitic C=8f
XC8 ttap vss cparasitic C=8f
.ends
