v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=xa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=padp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ep1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pad pair, 0.25 mA a side from vga_dac} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=xb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=padn}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=ep2}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R1 w=2e-6 l=1.26e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l9 lab=ep1}
C {devices/lab_pin.sym} 480 30 0 0 {name=l10 lab=tpad}
T {200 ohm, 9% compression at 75 mV a side} 510 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R2 w=2e-6 l=1.26e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l11 lab=ep2}
C {devices/lab_pin.sym} 720 30 0 0 {name=l12 lab=tpad}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=xa}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=tapp}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=et1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {tap pair, 10 dB down} 990 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=xb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=tapn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=et2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R3 w=2e-6 l=1.26e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l21 lab=et1}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l22 lab=ttap}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R4 w=2e-6 l=1.26e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l23 lab=et2}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l24 lab=ttap}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=xb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=padp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=padp}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {off device, its Cbc cancels that of Q2} 30 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 200 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 260 170 0 0 {name=l29 lab=xa}
C {devices/lab_pin.sym} 220 200 0 0 {name=l30 lab=padn}
C {devices/lab_pin.sym} 260 230 0 0 {name=l31 lab=padn}
C {devices/lab_pin.sym} 260 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 200 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l33 lab=xb}
C {devices/lab_pin.sym} 460 200 0 0 {name=l34 lab=tapp}
C {devices/lab_pin.sym} 500 230 0 0 {name=l35 lab=tapp}
C {devices/lab_pin.sym} 500 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 170 0 0 {name=l37 lab=xa}
C {devices/lab_pin.sym} 700 200 0 0 {name=l38 lab=tapn}
C {devices/lab_pin.sym} 740 230 0 0 {name=l39 lab=tapn}
C {devices/lab_pin.sym} 740 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 170 0 0 {name=l41 lab=vcc}
C {devices/lab_pin.sym} 940 200 0 0 {name=l42 lab=vcc}
C {devices/lab_pin.sym} 980 230 0 0 {name=l43 lab=xa}
C {devices/lab_pin.sym} 980 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l45 lab=vcc}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l46 lab=vcc}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l47 lab=xb}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 200 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l49 lab=ba}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l51 lab=sa}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l52 lab=vss}
T {0.5 mA standing current limits the quad drive to x = 1/3, so the CTLE is never overdriven} 1470 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 200 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l53 lab=bb}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l55 lab=sb}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R7 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l57 lab=sa}
C {devices/lab_pin.sym} 0 430 0 0 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 240 400 0 0 {name=R8 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 370 0 0 {name=l59 lab=sb}
C {devices/lab_pin.sym} 240 430 0 0 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 480 400 0 0 {name=R9 w=1e-6 l=1.3e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 0 {name=l61 lab=xa}
C {devices/lab_pin.sym} 480 430 0 0 {name=l62 lab=ba}
T {0.2 V keeps Q11 under 1.6 V at fast} 510 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=R10 w=1e-6 l=1.3e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l63 lab=xb}
C {devices/lab_pin.sym} 720 430 0 0 {name=l64 lab=bb}
C {sg13g2_pr/npn13G2.sym} 960 400 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 980 370 0 0 {name=l65 lab=outn}
C {devices/lab_pin.sym} 940 400 0 0 {name=l66 lab=xb}
C {devices/lab_pin.sym} 980 430 0 0 {name=l67 lab=ta}
C {devices/lab_pin.sym} 980 400 0 0 {name=l68 lab=vss}
T {ia pair, Nx=4 keeps the ohmic drop well under VT} 990 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l69 lab=outp}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l70 lab=xa}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l71 lab=ta}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 400 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l73 lab=outp}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l74 lab=xb}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l75 lab=tb}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l76 lab=vss}
T {ib pair, cross-coupled} 1470 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 400 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1700 370 0 0 {name=l77 lab=outn}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l78 lab=xa}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l79 lab=tb}
C {devices/lab_pin.sym} 1700 400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R5 w=2e-6 l=1.45e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l81 lab=vcc}
C {devices/lab_pin.sym} 0 630 0 0 {name=l82 lab=outp}
T {224 ohm, CM at VCC - 0.5 V} 30 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 600 0 0 {name=R6 w=2e-6 l=1.45e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 570 0 0 {name=l83 lab=vcc}
C {devices/lab_pin.sym} 240 630 0 0 {name=l84 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 480 600 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 0 {name=l85 lab=outp}
C {devices/lab_pin.sym} 480 630 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 600 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l87 lab=outn}
C {devices/lab_pin.sym} 720 630 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 960 570 0 0 {name=l89 lab=xa}
C {devices/lab_pin.sym} 960 630 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l91 lab=xb}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 600 0 0 {name=C5 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l93 lab=ta}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 600 0 0 {name=C6 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1680 570 0 0 {name=l95 lab=tb}
C {devices/lab_pin.sym} 1680 630 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C7 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l97 lab=tpad}
C {devices/lab_pin.sym} 0 830 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 800 0 0 {name=C8 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 240 770 0 0 {name=l99 lab=ttap}
C {devices/lab_pin.sym} 240 830 0 0 {name=l100 lab=vss}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=padp}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=padn}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=tapp}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=tapn}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=ta}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=tb}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=tpad}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=ttap}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=vbn}
C {devices/ipin.sym} -400 -160 0 0 {name=p12 lab=vgn}
C {devices/iopin.sym} -400 -120 0 0 {name=p13 lab=vcc}
C {devices/iopin.sym} -400 -80 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 -40 0 0 {name=p15 lab=vss}
