v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {SIGNED TRIM FOR AN ERROR LATCH} -80 -900 0 0 0.5 0.5 {}
T {Bits 0 to 4 steer their current to p when set, bit 5 to n, so the code is two's complement.} -80 -840 0 0 0.25 0.25 {}
T {unit source 1u/5u from vgn, one unit per LSB, a finer step than the data-latch trim} -80 120 0 0 0.25 0.25 {}
C {devices/ipin.sym} -320 -300 0 0 {name=p7 lab=vgn}
C {devices/iopin.sym} -320 -240 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -320 -200 0 0 {name=p9 lab=vss}
N 20 -460 420 -460 {}
N 420 -460 820 -460 {}
N 820 -460 1220 -460 {}
N 1220 -460 1620 -460 {}
N 1620 -460 2020 -460 {}
N 2020 -460 2240 -460 {}
N 2240 -460 2440 -460 {}
C {devices/iopin.sym} 2440 -460 0 0 {name=p10 lab=p}
T {BLEEDS} 2220 -700 0 0 0.35 0.35 {}
T {equal on p and n, so they cancel;} 2220 -660 0 0 0.2 0.2 {}
T {they hold the cascode emitters below 1.2 V at the end codes} 2220 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -430 0 0 {name=MBP model=sg13_lv_nmos w=1e-6 l=2e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -430 0 0 {name=l73 lab=vgn}
C {devices/lab_pin.sym} 2240 -430 2 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2240 -400 2 0 {name=l75 lab=vss}
N 100 -500 500 -500 {}
N 500 -500 900 -500 {}
N 900 -500 1300 -500 {}
N 1300 -500 1700 -500 {}
N 1700 -500 2100 -500 {}
N 2100 -500 2340 -500 {}
N 2340 -500 2440 -500 {}
C {devices/iopin.sym} 2440 -500 0 0 {name=p11 lab=n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -530 2 0 {name=MBN model=sg13_lv_nmos w=1e-6 l=2e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -530 2 0 {name=l76 lab=vgn}
C {devices/lab_pin.sym} 2340 -530 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2340 -560 0 0 {name=l78 lab=vss}
T {BIT 0} -40 -780 0 0 0.35 0.35 {}
C {devices/ipin.sym} -60 -650 0 0 {name=p1 lab=b0}
N -60 -650 -20 -650 {}
N -20 -700 -20 -650 {}
N -20 -650 -20 -600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MP0 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MN0 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -700 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l4 lab=vss}
N 20 -670 20 -650 {}
N 20 -650 20 -630 {}
N 20 -650 60 -650 {}
C {devices/lab_pin.sym} 60 -650 2 0 {name=l5 lab=b0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MA0 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -400 0 1 {name=MB0 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -300 0 0 {name=MS0 model=sg13_lv_nmos w=1e-6 l=5e-6 ng=1 m=1 spiceprefix=X}
N 20 -430 20 -460 {}
N 100 -430 100 -500 {}
N 20 -370 20 -350 {}
N 20 -350 60 -350 {}
N 60 -350 100 -350 {}
N 100 -350 100 -370 {}
N 60 -350 60 -330 {}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 lab=b0}
C {devices/lab_pin.sym} 140 -400 2 0 {name=l7 lab=b0_b}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l10 lab=vgn}
C {devices/lab_pin.sym} 60 -300 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 60 -270 2 0 {name=l12 lab=vss}
T {BIT 1} 360 -780 0 0 0.35 0.35 {}
C {devices/ipin.sym} 340 -650 0 0 {name=p2 lab=b1}
N 340 -650 380 -650 {}
N 380 -700 380 -650 {}
N 380 -650 380 -600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=MP1 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MN1 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 420 -700 2 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 420 -600 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -570 2 0 {name=l16 lab=vss}
N 420 -670 420 -650 {}
N 420 -650 420 -630 {}
N 420 -650 460 -650 {}
C {devices/lab_pin.sym} 460 -650 2 0 {name=l17 lab=b1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MA1 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -400 0 1 {name=MB1 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -300 0 0 {name=MS1 model=sg13_lv_nmos w=1e-6 l=5e-6 ng=1 m=2 spiceprefix=X}
N 420 -430 420 -460 {}
N 500 -430 500 -500 {}
N 420 -370 420 -350 {}
N 420 -350 460 -350 {}
N 460 -350 500 -350 {}
N 500 -350 500 -370 {}
N 460 -350 460 -330 {}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l18 lab=b1}
C {devices/lab_pin.sym} 540 -400 2 0 {name=l19 lab=b1_b}
C {devices/lab_pin.sym} 420 -400 2 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l22 lab=vgn}
C {devices/lab_pin.sym} 460 -300 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 460 -270 2 0 {name=l24 lab=vss}
T {BIT 2} 760 -780 0 0 0.35 0.35 {}
C {devices/ipin.sym} 740 -650 0 0 {name=p3 lab=b2}
N 740 -650 780 -650 {}
N 780 -700 780 -650 {}
N 780 -650 780 -600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MP2 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MN2 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 820 -700 2 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 820 -600 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 -570 2 0 {name=l28 lab=vss}
N 820 -670 820 -650 {}
N 820 -650 820 -630 {}
N 820 -650 860 -650 {}
C {devices/lab_pin.sym} 860 -650 2 0 {name=l29 lab=b2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MA2 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -400 0 1 {name=MB2 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=MS2 model=sg13_lv_nmos w=1e-6 l=5e-6 ng=1 m=4 spiceprefix=X}
N 820 -430 820 -460 {}
N 900 -430 900 -500 {}
N 820 -370 820 -350 {}
N 820 -350 860 -350 {}
N 860 -350 900 -350 {}
N 900 -350 900 -370 {}
N 860 -350 860 -330 {}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l30 lab=b2}
C {devices/lab_pin.sym} 940 -400 2 0 {name=l31 lab=b2_b}
C {devices/lab_pin.sym} 820 -400 2 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l34 lab=vgn}
C {devices/lab_pin.sym} 860 -300 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 860 -270 2 0 {name=l36 lab=vss}
T {BIT 3} 1160 -780 0 0 0.35 0.35 {}
C {devices/ipin.sym} 1140 -650 0 0 {name=p4 lab=b3}
N 1140 -650 1180 -650 {}
N 1180 -700 1180 -650 {}
N 1180 -650 1180 -600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=MP3 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MN3 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 2 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1220 -700 2 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1220 -600 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 -570 2 0 {name=l40 lab=vss}
N 1220 -670 1220 -650 {}
N 1220 -650 1220 -630 {}
N 1220 -650 1260 -650 {}
C {devices/lab_pin.sym} 1260 -650 2 0 {name=l41 lab=b3_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MA3 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -400 0 1 {name=MB3 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -300 0 0 {name=MS3 model=sg13_lv_nmos w=1e-6 l=5e-6 ng=1 m=8 spiceprefix=X}
N 1220 -430 1220 -460 {}
N 1300 -430 1300 -500 {}
N 1220 -370 1220 -350 {}
N 1220 -350 1260 -350 {}
N 1260 -350 1300 -350 {}
N 1300 -350 1300 -370 {}
N 1260 -350 1260 -330 {}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l42 lab=b3}
C {devices/lab_pin.sym} 1340 -400 2 0 {name=l43 lab=b3_b}
C {devices/lab_pin.sym} 1220 -400 2 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1300 -400 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l46 lab=vgn}
C {devices/lab_pin.sym} 1260 -300 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1260 -270 2 0 {name=l48 lab=vss}
T {BIT 4} 1560 -780 0 0 0.35 0.35 {}
C {devices/ipin.sym} 1540 -650 0 0 {name=p5 lab=b4}
N 1540 -650 1580 -650 {}
N 1580 -700 1580 -650 {}
N 1580 -650 1580 -600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=MP4 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -600 0 0 {name=MN4 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -730 2 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1620 -700 2 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1620 -600 2 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1620 -570 2 0 {name=l52 lab=vss}
N 1620 -670 1620 -650 {}
N 1620 -650 1620 -630 {}
N 1620 -650 1660 -650 {}
C {devices/lab_pin.sym} 1660 -650 2 0 {name=l53 lab=b4_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=MA4 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -400 0 1 {name=MB4 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -300 0 0 {name=MS4 model=sg13_lv_nmos w=1e-6 l=5e-6 ng=1 m=16 spiceprefix=X}
N 1620 -430 1620 -460 {}
N 1700 -430 1700 -500 {}
N 1620 -370 1620 -350 {}
N 1620 -350 1660 -350 {}
N 1660 -350 1700 -350 {}
N 1700 -350 1700 -370 {}
N 1660 -350 1660 -330 {}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l54 lab=b4}
C {devices/lab_pin.sym} 1740 -400 2 0 {name=l55 lab=b4_b}
C {devices/lab_pin.sym} 1620 -400 2 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1700 -400 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l58 lab=vgn}
C {devices/lab_pin.sym} 1660 -300 2 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1660 -270 2 0 {name=l60 lab=vss}
T {BIT 5, SIGN} 1960 -780 0 0 0.35 0.35 {}
C {devices/ipin.sym} 1940 -650 0 0 {name=p6 lab=b5}
N 1940 -650 1980 -650 {}
N 1980 -700 1980 -650 {}
N 1980 -650 1980 -600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -700 0 0 {name=MP5 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -600 0 0 {name=MN5 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -730 2 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2020 -700 2 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2020 -600 2 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2020 -570 2 0 {name=l64 lab=vss}
N 2020 -670 2020 -650 {}
N 2020 -650 2020 -630 {}
N 2020 -650 2060 -650 {}
C {devices/lab_pin.sym} 2060 -650 2 0 {name=l65 lab=b5_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=MA5 model=sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -400 0 1 {name=MB5 model=sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -300 0 0 {name=MS5 model=sg13_lv_nmos w=1e-6 l=5e-6 ng=1 m=32 spiceprefix=X}
N 2020 -430 2020 -460 {}
N 2100 -430 2100 -500 {}
N 2020 -370 2020 -350 {}
N 2020 -350 2060 -350 {}
N 2060 -350 2100 -350 {}
N 2100 -350 2100 -370 {}
N 2060 -350 2060 -330 {}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l66 lab=b5_b}
C {devices/lab_pin.sym} 2140 -400 2 0 {name=l67 lab=b5}
C {devices/lab_pin.sym} 2020 -400 2 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 2100 -400 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l70 lab=vgn}
C {devices/lab_pin.sym} 2060 -300 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2060 -270 2 0 {name=l72 lab=vss}
