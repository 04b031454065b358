v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {followers at about 50 uA, small load on the demux} 0 -120 0 0 0.2 0.2 {}
T {0.13 V more shift keeps the pair out of saturation at slow} 0 -140 0 0 0.2 0.2 {}
T {tops from vcc, so the folded node needs no headroom from vdd} 0 -100 0 0 0.2 0.2 {}
T {replica diode puts x1 and x2 just under vdd} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ef1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=vcc}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=ef2}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RH1 w=1e-6 l=8e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l9 lab=ef1}
C {devices/lab_pin.sym} 480 30 0 0 {name=l10 lab=fp}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RH2 w=1e-6 l=8e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l11 lab=ef2}
C {devices/lab_pin.sym} 720 30 0 0 {name=l12 lab=fn}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=fp}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=es1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=fn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=es2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RS1 w=1e-6 l=12e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l21 lab=es1}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RS2 w=1e-6 l=12e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l23 lab=es2}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=x1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=fp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 260 170 0 0 {name=l29 lab=x2}
C {devices/lab_pin.sym} 220 200 0 0 {name=l30 lab=fn}
C {devices/lab_pin.sym} 260 230 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 260 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MT model=sg13_lv_nmos w=1u l=1u ng=1 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 460 200 0 0 {name=l34 lab=vgn}
C {devices/lab_pin.sym} 500 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 500 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=RT1 w=0.5e-6 l=15e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l37 lab=vcc}
C {devices/lab_pin.sym} 720 230 0 0 {name=l38 lab=x1}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=RT2 w=0.5e-6 l=15e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 0 {name=l39 lab=vcc}
C {devices/lab_pin.sym} 960 230 0 0 {name=l40 lab=x2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MC1 model=sg13_lv_pmos w=3u l=0.13u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l41 lab=o1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 lab=pc}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l43 lab=x1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MC2 model=sg13_lv_pmos w=3u l=0.13u ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l45 lab=o2}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l46 lab=pc}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l47 lab=x2}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=RL1 w=0.5e-6 l=10.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l49 lab=o1}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RL2 w=0.5e-6 l=10.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l51 lab=o2}
C {devices/lab_pin.sym} 0 430 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=MR model=sg13_lv_pmos w=0.25u l=0.2u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 430 0 0 {name=l53 lab=pc}
C {devices/lab_pin.sym} 220 400 0 0 {name=l54 lab=pc}
C {devices/lab_pin.sym} 260 370 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 260 400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=MB model=sg13_lv_nmos w=1u l=1u ng=1 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=l57 lab=pc}
C {devices/lab_pin.sym} 460 400 0 0 {name=l58 lab=vgn}
C {devices/lab_pin.sym} 500 430 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 500 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MAN model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 0 {name=l61 lab=a}
C {devices/lab_pin.sym} 700 400 0 0 {name=l62 lab=o1}
C {devices/lab_pin.sym} 740 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 740 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MAP model=sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 430 0 0 {name=l65 lab=a}
C {devices/lab_pin.sym} 940 400 0 0 {name=l66 lab=o1}
C {devices/lab_pin.sym} 980 370 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MBN model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l69 lab=b}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l70 lab=o2}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MBP model=sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l73 lab=b}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l74 lab=o2}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MEN model=sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 0 {name=l77 lab=out}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l78 lab=b}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1700 400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MEP model=sg13_lv_pmos w=3u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l81 lab=out}
C {devices/lab_pin.sym} -20 600 0 0 {name=l82 lab=b}
C {devices/lab_pin.sym} 20 570 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=MFN model=sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 0 {name=l85 lab=ad}
C {devices/lab_pin.sym} 220 600 0 0 {name=l86 lab=a}
C {devices/lab_pin.sym} 260 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 260 600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=MFP model=sg13_lv_pmos w=3u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 630 0 0 {name=l89 lab=ad}
C {devices/lab_pin.sym} 460 600 0 0 {name=l90 lab=a}
C {devices/lab_pin.sym} 500 570 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 500 600 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 720 600 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l93 lab=fp}
C {devices/lab_pin.sym} 720 630 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 600 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 960 570 0 0 {name=l95 lab=fn}
C {devices/lab_pin.sym} 960 630 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=CW3 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l97 lab=x1}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 600 0 0 {name=CW4 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l99 lab=x2}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 600 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1680 570 0 0 {name=l101 lab=o1}
C {devices/lab_pin.sym} 1680 630 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l103 lab=o2}
C {devices/lab_pin.sym} 0 830 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 800 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 240 770 0 0 {name=l105 lab=pc}
C {devices/lab_pin.sym} 240 830 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 800 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 480 770 0 0 {name=l107 lab=tail}
C {devices/lab_pin.sym} 480 830 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 800 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 0 {name=l109 lab=out}
C {devices/lab_pin.sym} 720 830 0 0 {name=l110 lab=vss}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=vgn}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vss}
