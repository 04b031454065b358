v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {buffered, so the mute pin sees one small gate instead of 1.6 mm of switches} 1100 530 0 0 0.2 0.2 {}
T {2 mA a side, Nx=4 keeps rbb low at 8 GHz} -200 -160 0 0 0.2 0.2 {}
T {125 ohm: output CM at VCC - 0.25 V} -200 -360 0 0 0.2 0.2 {}
T {sets DC gain near 0 dB} 120 40 0 0 0.2 0.2 {}
T {400u: the switch drops 3 mV, so the tail stays within 1% of four units} -200 520 0 0 0.2 0.2 {}
T {about 1.5 Cbc: cancels the Miller load and adds a little peaking; larger adds AM-to-PM} 420 -280 0 0 0.2 0.2 {}
T {bases on the input CM, so the emitters match the main pair} 650 -380 0 0 0.2 0.2 {}
T {degenerated like the main pair, so the muted offset that calibration sees stays near the unmuted one} 950 60 0 0 0.2 0.2 {}
T {switches at the foot: an off tail floats up to about vbn, so its npn stays under 1.3 V} 600 520 0 0 0.2 0.2 {}
T {the off capacitance of these switches sets code 0 near 2 dB} -800 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=6u l=2.62u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=vcc}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=outp}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R2 w=6u l=2.62u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l3 lab=vcc}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l4 lab=outn}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l7 lab=e1}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l11 lab=e2}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 150 0 0 0 {name=R3 w=2u l=1.27u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -30 0 0 {name=l13 lab=e1}
C {devices/lab_pin.sym} 150 30 0 0 {name=l14 lab=e2}
C {sg13g2_pr/npn13G2.sym} 0 150 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 20 120 0 0 {name=l15 lab=e1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 20 180 0 0 {name=l17 lab=t1}
C {devices/lab_pin.sym} 20 150 0 0 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 150 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 320 120 0 0 {name=l19 lab=e2}
C {devices/lab_pin.sym} 280 150 0 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 320 180 0 0 {name=l21 lab=t2}
C {devices/lab_pin.sym} 320 150 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R4 w=1u l=0.5u model=rppd body=vss b=0 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l23 lab=t1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l24 lab=s1}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R5 w=1u l=0.5u model=rppd body=vss b=0 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l25 lab=t2}
C {devices/lab_pin.sym} 300 330 0 0 {name=l26 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M1 model=sg13_lv_nmos w=400u l=0.13u ng=40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l27 lab=s1}
C {devices/lab_pin.sym} -20 450 0 0 {name=l28 lab=unmuted}
C {devices/lab_pin.sym} 20 480 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 450 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=M2 model=sg13_lv_nmos w=400u l=0.13u ng=40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 0 {name=l31 lab=s2}
C {devices/lab_pin.sym} 280 450 0 0 {name=l32 lab=unmuted}
C {devices/lab_pin.sym} 320 480 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 320 450 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=R6 w=0.5u l=19.2u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l35 lab=inp}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l36 lab=dcm}
C {sg13g2_pr/rppd.sym} 850 -300 0 0 {name=R7 w=0.5u l=19.2u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 -330 0 0 {name=l37 lab=inn}
C {devices/lab_pin.sym} 850 -270 0 0 {name=l38 lab=dcm}
C {sg13g2_pr/npn13G2.sym} 700 -100 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l40 lab=dcm}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l41 lab=d1}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 -100 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l43 lab=outp}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l44 lab=dcm}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l45 lab=d2}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 720 20 0 0 {name=R9 w=2u l=0.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -10 0 0 {name=l47 lab=d1}
C {devices/lab_pin.sym} 720 50 0 0 {name=l48 lab=d}
C {sg13g2_pr/rppd.sym} 920 20 0 0 {name=R10 w=2u l=0.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -10 0 0 {name=l49 lab=d2}
C {devices/lab_pin.sym} 920 50 0 0 {name=l50 lab=d}
C {sg13g2_pr/npn13G2.sym} 800 150 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 820 120 0 0 {name=l51 lab=d}
C {devices/lab_pin.sym} 780 150 0 0 {name=l52 lab=vbn}
C {devices/lab_pin.sym} 820 180 0 0 {name=l53 lab=t3}
C {devices/lab_pin.sym} 820 150 0 0 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R8 w=1u l=0.5u model=rppd body=vss b=0 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l55 lab=t3}
C {devices/lab_pin.sym} 800 330 0 0 {name=l56 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M3 model=sg13_lv_nmos w=400u l=0.13u ng=40 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l57 lab=s3}
C {devices/lab_pin.sym} 780 450 0 0 {name=l58 lab=muted}
C {devices/lab_pin.sym} 820 480 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 820 450 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 -200 0 0 {name=C13 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -230 0 0 {name=l61 lab=inp}
C {devices/lab_pin.sym} 450 -170 0 0 {name=l62 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 550 -200 0 0 {name=C14 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -230 0 0 {name=l63 lab=inn}
C {devices/lab_pin.sym} 550 -170 0 0 {name=l64 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=M4 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l65 lab=unmuted}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l66 lab=mute}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=M5 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l69 lab=unmuted}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l70 lab=mute}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=M6 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l73 lab=muted}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l74 lab=unmuted}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 450 0 0 {name=M7 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l77 lab=muted}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l78 lab=unmuted}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -800 600 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 570 0 0 {name=l81 lab=e1}
C {devices/lab_pin.sym} -800 630 0 0 {name=l82 lab=sw1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 750 0 0 {name=M8 model=sg13_lv_nmos w=60u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -780 720 0 0 {name=l83 lab=sw1_0}
C {devices/lab_pin.sym} -820 750 0 0 {name=l84 lab=c0}
C {devices/lab_pin.sym} -780 780 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} -780 750 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -600 600 0 0 {name=C2 model=cap_cmim w=12u l=12u m=2 spiceprefix=X}
C {devices/lab_pin.sym} -600 570 0 0 {name=l87 lab=e1}
C {devices/lab_pin.sym} -600 630 0 0 {name=l88 lab=sw1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 750 0 0 {name=M9 model=sg13_lv_nmos w=60u l=0.13u ng=4 m=2 spiceprefix=X}
C {devices/lab_pin.sym} -580 720 0 0 {name=l89 lab=sw1_1}
C {devices/lab_pin.sym} -620 750 0 0 {name=l90 lab=c1}
C {devices/lab_pin.sym} -580 780 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} -580 750 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 600 0 0 {name=C3 model=cap_cmim w=12u l=12u m=4 spiceprefix=X}
C {devices/lab_pin.sym} -400 570 0 0 {name=l93 lab=e1}
C {devices/lab_pin.sym} -400 630 0 0 {name=l94 lab=sw1_2}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 750 0 0 {name=M10 model=sg13_lv_nmos w=60u l=0.13u ng=4 m=4 spiceprefix=X}
C {devices/lab_pin.sym} -380 720 0 0 {name=l95 lab=sw1_2}
C {devices/lab_pin.sym} -420 750 0 0 {name=l96 lab=c2}
C {devices/lab_pin.sym} -380 780 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} -380 750 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 600 0 0 {name=C4 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 570 0 0 {name=l99 lab=e2}
C {devices/lab_pin.sym} -200 630 0 0 {name=l100 lab=sw2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 750 0 0 {name=M11 model=sg13_lv_nmos w=60u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -180 720 0 0 {name=l101 lab=sw2_0}
C {devices/lab_pin.sym} -220 750 0 0 {name=l102 lab=c0}
C {devices/lab_pin.sym} -180 780 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} -180 750 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C5 model=cap_cmim w=12u l=12u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l105 lab=e2}
C {devices/lab_pin.sym} 0 630 0 0 {name=l106 lab=sw2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M12 model=sg13_lv_nmos w=60u l=0.13u ng=4 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l107 lab=sw2_1}
C {devices/lab_pin.sym} -20 750 0 0 {name=l108 lab=c1}
C {devices/lab_pin.sym} 20 780 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 20 750 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C6 model=cap_cmim w=12u l=12u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=l111 lab=e2}
C {devices/lab_pin.sym} 200 630 0 0 {name=l112 lab=sw2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=M13 model=sg13_lv_nmos w=60u l=0.13u ng=4 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 220 720 0 0 {name=l113 lab=sw2_2}
C {devices/lab_pin.sym} 180 750 0 0 {name=l114 lab=c2}
C {devices/lab_pin.sym} 220 780 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 220 750 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C7 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l117 lab=outp}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=C8 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l119 lab=outn}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C9 model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l121 lab=e1}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=C10 model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l123 lab=e2}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C11 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l125 lab=inp}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C12 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l127 lab=inn}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l128 lab=vss}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=c0}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=c1}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=c2}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=mute}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=vcc}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=vss}
