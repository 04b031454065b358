v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {FIVE BINARY BITS, EVEN AND ODD OUTPUTS} -80 -900 0 0 0.5 0.5 {}
T {An off bit dumps its current into vdd, so the unit sources stay saturated.} -80 -840 0 0 0.25 0.25 {}
T {unit source 1u/1u from vgn, 2 units per LSB} -80 120 0 0 0.25 0.25 {}
T {switches widen with the weight from bit 3 on} -80 160 0 0 0.25 0.25 {}
C {devices/ipin.sym} -320 -300 0 0 {name=p6 lab=vgn}
C {devices/iopin.sym} -320 -240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -320 -200 0 0 {name=p8 lab=vss}
N 20 -460 420 -460 {}
N 420 -460 820 -460 {}
N 820 -460 1220 -460 {}
N 1220 -460 1620 -460 {}
N 1620 -460 1840 -460 {}
N 1840 -460 1920 -460 {}
C {devices/iopin.sym} 1920 -460 0 0 {name=p9 lab=oute}
T {BLEEDS} 1800 -560 0 0 0.35 0.35 {}
T {about 1 uA, a twentieth of an LSB:} 1880 -520 0 0 0.2 0.2 {}
T {keeps the output cascode conducting at code 0} 1880 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -430 0 0 {name=MBE model=sg13_lv_nmos w=1e-6 l=16e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l111 lab=vgn}
C {devices/lab_pin.sym} 1840 -430 2 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1840 -400 2 0 {name=l113 lab=vss}
N 20 -160 420 -160 {}
N 420 -160 820 -160 {}
N 820 -160 1220 -160 {}
N 1220 -160 1620 -160 {}
N 1620 -160 1840 -160 {}
N 1840 -160 1920 -160 {}
C {devices/iopin.sym} 1920 -160 0 0 {name=p10 lab=outo}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -130 0 0 {name=MBO model=sg13_lv_nmos w=1e-6 l=16e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -130 0 0 {name=l114 lab=vgn}
C {devices/lab_pin.sym} 1840 -130 2 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1840 -100 2 0 {name=l116 lab=vss}
T {BIT 0} -40 -780 0 0 0.35 0.35 {}
C {devices/ipin.sym} -60 -650 0 0 {name=p1 lab=b0}
N -60 -650 -20 -650 {}
N -20 -700 -20 -650 {}
N -20 -650 -20 -600 {}
N -60 -650 -60 -610 {}
C {sg13g2_pr/cap_cpara.sym} -60 -580 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -60 -550 0 0 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MP0 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MN0 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -700 2 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l5 lab=vss}
N 20 -670 20 -650 {}
N 20 -650 20 -630 {}
N 20 -650 60 -650 {}
C {devices/lab_pin.sym} 60 -650 2 0 {name=l6 lab=b0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=ME0 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -400 0 1 {name=MDE0 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -300 0 0 {name=MSE0 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=2 spiceprefix=X}
N 20 -430 20 -460 {}
N 20 -370 20 -350 {}
N 20 -350 60 -350 {}
N 60 -350 100 -350 {}
N 100 -350 100 -370 {}
N 60 -350 60 -330 {}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l7 lab=b0}
C {devices/lab_pin.sym} 140 -400 2 0 {name=l8 lab=b0_b}
C {devices/lab_pin.sym} 100 -430 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l12 lab=vgn}
C {devices/lab_pin.sym} 60 -300 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 60 -270 2 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MO0 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -100 0 1 {name=MDO0 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=MSO0 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=2 spiceprefix=X}
N 20 -130 20 -160 {}
N 20 -70 20 -50 {}
N 20 -50 60 -50 {}
N 60 -50 100 -50 {}
N 100 -50 100 -70 {}
N 60 -50 60 -30 {}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l15 lab=b0}
C {devices/lab_pin.sym} 140 -100 2 0 {name=l16 lab=b0_b}
C {devices/lab_pin.sym} 100 -130 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=vgn}
C {devices/lab_pin.sym} 60 0 2 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 60 30 2 0 {name=l22 lab=vss}
T {BIT 1} 360 -780 0 0 0.35 0.35 {}
C {devices/ipin.sym} 340 -650 0 0 {name=p2 lab=b1}
N 340 -650 380 -650 {}
N 380 -700 380 -650 {}
N 380 -650 380 -600 {}
N 340 -650 340 -610 {}
C {sg13g2_pr/cap_cpara.sym} 340 -580 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 340 -550 0 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=MP1 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MN1 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 2 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 420 -700 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 420 -600 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 420 -570 2 0 {name=l27 lab=vss}
N 420 -670 420 -650 {}
N 420 -650 420 -630 {}
N 420 -650 460 -650 {}
C {devices/lab_pin.sym} 460 -650 2 0 {name=l28 lab=b1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=ME1 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -400 0 1 {name=MDE1 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -300 0 0 {name=MSE1 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=4 spiceprefix=X}
N 420 -430 420 -460 {}
N 420 -370 420 -350 {}
N 420 -350 460 -350 {}
N 460 -350 500 -350 {}
N 500 -350 500 -370 {}
N 460 -350 460 -330 {}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l29 lab=b1}
C {devices/lab_pin.sym} 540 -400 2 0 {name=l30 lab=b1_b}
C {devices/lab_pin.sym} 500 -430 2 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 420 -400 2 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l34 lab=vgn}
C {devices/lab_pin.sym} 460 -300 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 460 -270 2 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MO1 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 1 {name=MDO1 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MSO1 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=4 spiceprefix=X}
N 420 -130 420 -160 {}
N 420 -70 420 -50 {}
N 420 -50 460 -50 {}
N 460 -50 500 -50 {}
N 500 -50 500 -70 {}
N 460 -50 460 -30 {}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l37 lab=b1}
C {devices/lab_pin.sym} 540 -100 2 0 {name=l38 lab=b1_b}
C {devices/lab_pin.sym} 500 -130 2 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 420 -100 2 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l42 lab=vgn}
C {devices/lab_pin.sym} 460 0 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 460 30 2 0 {name=l44 lab=vss}
T {BIT 2} 760 -780 0 0 0.35 0.35 {}
C {devices/ipin.sym} 740 -650 0 0 {name=p3 lab=b2}
N 740 -650 780 -650 {}
N 780 -700 780 -650 {}
N 780 -650 780 -600 {}
N 740 -650 740 -610 {}
C {sg13g2_pr/cap_cpara.sym} 740 -580 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 740 -550 0 0 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MP2 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MN2 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 2 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 820 -700 2 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 820 -600 2 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 820 -570 2 0 {name=l49 lab=vss}
N 820 -670 820 -650 {}
N 820 -650 820 -630 {}
N 820 -650 860 -650 {}
C {devices/lab_pin.sym} 860 -650 2 0 {name=l50 lab=b2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=ME2 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -400 0 1 {name=MDE2 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=MSE2 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=8 spiceprefix=X}
N 820 -430 820 -460 {}
N 820 -370 820 -350 {}
N 820 -350 860 -350 {}
N 860 -350 900 -350 {}
N 900 -350 900 -370 {}
N 860 -350 860 -330 {}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l51 lab=b2}
C {devices/lab_pin.sym} 940 -400 2 0 {name=l52 lab=b2_b}
C {devices/lab_pin.sym} 900 -430 2 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 820 -400 2 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l56 lab=vgn}
C {devices/lab_pin.sym} 860 -300 2 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 860 -270 2 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MO2 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -100 0 1 {name=MDO2 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MSO2 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=8 spiceprefix=X}
N 820 -130 820 -160 {}
N 820 -70 820 -50 {}
N 820 -50 860 -50 {}
N 860 -50 900 -50 {}
N 900 -50 900 -70 {}
N 860 -50 860 -30 {}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l59 lab=b2}
C {devices/lab_pin.sym} 940 -100 2 0 {name=l60 lab=b2_b}
C {devices/lab_pin.sym} 900 -130 2 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 820 -100 2 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l64 lab=vgn}
C {devices/lab_pin.sym} 860 0 2 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 860 30 2 0 {name=l66 lab=vss}
T {BIT 3} 1160 -780 0 0 0.35 0.35 {}
C {devices/ipin.sym} 1140 -650 0 0 {name=p4 lab=b3}
N 1140 -650 1180 -650 {}
N 1180 -700 1180 -650 {}
N 1180 -650 1180 -600 {}
N 1140 -650 1140 -610 {}
C {sg13g2_pr/cap_cpara.sym} 1140 -580 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1140 -550 0 0 {name=l67 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=MP3 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MN3 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 2 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1220 -700 2 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1220 -600 2 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1220 -570 2 0 {name=l71 lab=vss}
N 1220 -670 1220 -650 {}
N 1220 -650 1220 -630 {}
N 1220 -650 1260 -650 {}
C {devices/lab_pin.sym} 1260 -650 2 0 {name=l72 lab=b3_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=ME3 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -400 0 1 {name=MDE3 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -300 0 0 {name=MSE3 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=16 spiceprefix=X}
N 1220 -430 1220 -460 {}
N 1220 -370 1220 -350 {}
N 1220 -350 1260 -350 {}
N 1260 -350 1300 -350 {}
N 1300 -350 1300 -370 {}
N 1260 -350 1260 -330 {}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l73 lab=b3}
C {devices/lab_pin.sym} 1340 -400 2 0 {name=l74 lab=b3_b}
C {devices/lab_pin.sym} 1300 -430 2 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1220 -400 2 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1300 -400 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l78 lab=vgn}
C {devices/lab_pin.sym} 1260 -300 2 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1260 -270 2 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MO3 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -100 0 1 {name=MDO3 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=MSO3 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=16 spiceprefix=X}
N 1220 -130 1220 -160 {}
N 1220 -70 1220 -50 {}
N 1220 -50 1260 -50 {}
N 1260 -50 1300 -50 {}
N 1300 -50 1300 -70 {}
N 1260 -50 1260 -30 {}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l81 lab=b3}
C {devices/lab_pin.sym} 1340 -100 2 0 {name=l82 lab=b3_b}
C {devices/lab_pin.sym} 1300 -130 2 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1220 -100 2 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l86 lab=vgn}
C {devices/lab_pin.sym} 1260 0 2 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1260 30 2 0 {name=l88 lab=vss}
T {BIT 4} 1560 -780 0 0 0.35 0.35 {}
C {devices/ipin.sym} 1540 -650 0 0 {name=p5 lab=b4}
N 1540 -650 1580 -650 {}
N 1580 -700 1580 -650 {}
N 1580 -650 1580 -600 {}
N 1540 -650 1540 -610 {}
C {sg13g2_pr/cap_cpara.sym} 1540 -580 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1540 -550 0 0 {name=l89 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=MP4 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -600 0 0 {name=MN4 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -730 2 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1620 -700 2 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1620 -600 2 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1620 -570 2 0 {name=l93 lab=vss}
N 1620 -670 1620 -650 {}
N 1620 -650 1620 -630 {}
N 1620 -650 1660 -650 {}
C {devices/lab_pin.sym} 1660 -650 2 0 {name=l94 lab=b4_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=ME4 model=sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -400 0 1 {name=MDE4 model=sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -300 0 0 {name=MSE4 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=32 spiceprefix=X}
N 1620 -430 1620 -460 {}
N 1620 -370 1620 -350 {}
N 1620 -350 1660 -350 {}
N 1660 -350 1700 -350 {}
N 1700 -350 1700 -370 {}
N 1660 -350 1660 -330 {}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l95 lab=b4}
C {devices/lab_pin.sym} 1740 -400 2 0 {name=l96 lab=b4_b}
C {devices/lab_pin.sym} 1700 -430 2 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1620 -400 2 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1700 -400 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l100 lab=vgn}
C {devices/lab_pin.sym} 1660 -300 2 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1660 -270 2 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MO4 model=sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -100 0 1 {name=MDO4 model=sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 0 0 0 {name=MSO4 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=32 spiceprefix=X}
N 1620 -130 1620 -160 {}
N 1620 -70 1620 -50 {}
N 1620 -50 1660 -50 {}
N 1660 -50 1700 -50 {}
N 1700 -50 1700 -70 {}
N 1660 -50 1660 -30 {}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l103 lab=b4}
C {devices/lab_pin.sym} 1740 -100 2 0 {name=l104 lab=b4_b}
C {devices/lab_pin.sym} 1700 -130 2 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1620 -100 2 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1700 -100 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l108 lab=vgn}
C {devices/lab_pin.sym} 1660 0 2 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1660 30 2 0 {name=l110 lab=vss}
