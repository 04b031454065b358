v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {SLAVE LATCH} -60 -400 0 0 0.4 0.4 {}
T {slave on the 8 GHz clock} -60 -360 0 0 0.2 0.2 {}
T {MIDDLE LATCH} 740 -400 0 0 0.4 0.4 {}
T {moves the sample off the 2 GHz edges} 740 -360 0 0 0.2 0.2 {}
T {FLIP-FLOP ON THE 2 GHZ CLOCK} 1540 -400 0 0 0.4 0.4 {}
T {master} 1540 -360 0 0 0.2 0.2 {}
T {slave, 30 fF of wire to the c2c} 2340 -360 0 0 0.2 0.2 {}
N -60 -60 -20 -60 {}
N -20 -60 20 -60 {}
N 20 -120 20 -60 {}
N 20 -60 20 -30 {}
N 20 -60 320 -60 {}
N 320 -60 320 -30 {}
N 320 -60 520 -60 {}
N 520 -60 520 0 {}
N 520 0 480 0 {}
N 140 -30 140 -100 {}
N 140 -100 250 -100 {}
N 250 -100 440 -100 {}
N 440 -100 440 -120 {}
N 440 -100 440 -30 {}
N 440 -100 500 -100 {}
N 500 -100 560 -100 {}
N 250 -100 250 0 {}
N 250 0 280 0 {}
N 20 30 20 60 {}
N 140 30 140 60 {}
N 20 60 80 60 {}
N 80 60 140 60 {}
N 80 60 80 90 {}
N 320 30 320 60 {}
N 440 30 440 60 {}
N 320 60 380 60 {}
N 380 60 440 60 {}
N 380 60 380 90 {}
N 80 150 80 180 {}
N 380 150 380 180 {}
N 80 180 230 180 {}
N 230 180 380 180 {}
N 230 180 230 210 {}
N 230 270 230 300 {}
N 20 -180 230 -180 {}
N 230 -180 440 -180 {}
N 230 -200 230 -180 {}
N 740 -60 780 -60 {}
N 780 -60 820 -60 {}
N 820 -120 820 -60 {}
N 820 -60 820 -30 {}
N 820 -60 1120 -60 {}
N 1120 -60 1120 -30 {}
N 1120 -60 1320 -60 {}
N 1320 -60 1320 0 {}
N 1320 0 1280 0 {}
N 940 -30 940 -100 {}
N 940 -100 1050 -100 {}
N 1050 -100 1240 -100 {}
N 1240 -100 1240 -120 {}
N 1240 -100 1240 -30 {}
N 1240 -100 1300 -100 {}
N 1300 -100 1360 -100 {}
N 1050 -100 1050 0 {}
N 1050 0 1080 0 {}
N 820 30 820 60 {}
N 940 30 940 60 {}
N 820 60 880 60 {}
N 880 60 940 60 {}
N 880 60 880 90 {}
N 1120 30 1120 60 {}
N 1240 30 1240 60 {}
N 1120 60 1180 60 {}
N 1180 60 1240 60 {}
N 1180 60 1180 90 {}
N 880 150 880 180 {}
N 1180 150 1180 180 {}
N 880 180 1030 180 {}
N 1030 180 1180 180 {}
N 1030 180 1030 210 {}
N 1030 270 1030 300 {}
N 820 -180 1030 -180 {}
N 1030 -180 1240 -180 {}
N 1030 -200 1030 -180 {}
N 1540 -60 1580 -60 {}
N 1580 -60 1620 -60 {}
N 1620 -120 1620 -60 {}
N 1620 -60 1620 -30 {}
N 1620 -60 1920 -60 {}
N 1920 -60 1920 -30 {}
N 1920 -60 2120 -60 {}
N 2120 -60 2120 0 {}
N 2120 0 2080 0 {}
N 1740 -30 1740 -100 {}
N 1740 -100 1850 -100 {}
N 1850 -100 2040 -100 {}
N 2040 -100 2040 -120 {}
N 2040 -100 2040 -30 {}
N 2040 -100 2100 -100 {}
N 2100 -100 2160 -100 {}
N 1850 -100 1850 0 {}
N 1850 0 1880 0 {}
N 1620 30 1620 60 {}
N 1740 30 1740 60 {}
N 1620 60 1680 60 {}
N 1680 60 1740 60 {}
N 1680 60 1680 90 {}
N 1920 30 1920 60 {}
N 2040 30 2040 60 {}
N 1920 60 1980 60 {}
N 1980 60 2040 60 {}
N 1980 60 1980 90 {}
N 1680 150 1680 180 {}
N 1980 150 1980 180 {}
N 1680 180 1830 180 {}
N 1830 180 1980 180 {}
N 1830 180 1830 210 {}
N 1830 270 1830 300 {}
N 1620 -180 1830 -180 {}
N 1830 -180 2040 -180 {}
N 1830 -200 1830 -180 {}
N 2340 -300 2340 -60 {}
N 2340 -60 2380 -60 {}
N 2380 -60 2420 -60 {}
N 2420 -120 2420 -60 {}
N 2420 -60 2420 -30 {}
N 2420 -60 2720 -60 {}
N 2720 -60 2720 -30 {}
N 2720 -60 2920 -60 {}
N 2920 -60 2920 0 {}
N 2920 0 2880 0 {}
N 2540 -30 2540 -100 {}
N 2540 -100 2650 -100 {}
N 2650 -100 2840 -100 {}
N 2840 -100 2840 -120 {}
N 2840 -100 2840 -30 {}
N 2840 -100 2900 -100 {}
N 2900 -100 2960 -100 {}
N 2960 -100 3040 -100 {}
N 2650 -100 2650 0 {}
N 2650 0 2680 0 {}
N 2420 30 2420 60 {}
N 2540 30 2540 60 {}
N 2420 60 2480 60 {}
N 2480 60 2540 60 {}
N 2480 60 2480 90 {}
N 2720 30 2720 60 {}
N 2840 30 2840 60 {}
N 2720 60 2780 60 {}
N 2780 60 2840 60 {}
N 2780 60 2780 90 {}
N 2480 150 2480 180 {}
N 2780 150 2780 180 {}
N 2480 180 2630 180 {}
N 2630 180 2780 180 {}
N 2630 180 2630 210 {}
N 2630 270 2630 300 {}
N 2420 -180 2630 -180 {}
N 2630 -180 2840 -180 {}
N 2630 -200 2630 -180 {}
N 2340 -300 3040 -300 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=ckp}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=ckn}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=mp}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=mn}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=fp}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=fn}
C {devices/opin.sym} 3040 -100 0 0 {name=p9 lab=qp}
C {devices/opin.sym} 3040 -300 0 0 {name=p10 lab=qn}
C {devices/ipin.sym} -400 -80 0 0 {name=p11 lab=vbn}
C {devices/iopin.sym} -400 -40 0 0 {name=p12 lab=vcc}
C {devices/iopin.sym} -400 0 0 0 {name=p13 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qsl1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=dp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 0 0 1 {name=Qsl2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 180 0 0 1 {name=l3 lab=dn}
C {devices/lab_pin.sym} 140 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Qsl3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 0 0 1 {name=Qsl4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 120 0 0 {name=Qsl5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 40 120 0 0 {name=l7 lab=ckp}
C {devices/lab_pin.sym} 80 120 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 120 0 1 {name=Qsl6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 120 0 1 {name=l9 lab=ckn}
C {devices/lab_pin.sym} 380 120 0 0 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 210 240 0 0 {name=Qslt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 190 240 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 230 240 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 230 330 0 0 {name=Rslt w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 230 360 0 0 {name=l13 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -150 0 0 {name=Rsln w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 440 -150 0 0 {name=Rslp w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 230 -230 0 0 {name=Rslc w=2e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 230 -260 0 0 {name=l14 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} -60 -30 0 0 {name=Csln model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -60 0 0 0 {name=l15 lab=vss}
C {devices/lab_wire.sym} -20 -60 0 0 {name=l16 lab=sl_n}
C {sg13g2_pr/cap_cpara.sym} 560 -70 0 0 {name=Cslp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 560 -40 0 0 {name=l17 lab=vss}
C {devices/lab_wire.sym} 500 -100 0 0 {name=l18 lab=sl_p}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Qmd1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=sl_p}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 0 0 1 {name=Qmd2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 0 0 1 {name=l21 lab=sl_n}
C {devices/lab_pin.sym} 940 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=Qmd3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l23 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 1 {name=Qmd4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 860 120 0 0 {name=Qmd5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 840 120 0 0 {name=l25 lab=mp}
C {devices/lab_pin.sym} 880 120 0 0 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 120 0 1 {name=Qmd6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l27 lab=mn}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1010 240 0 0 {name=Qmdt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 990 240 0 0 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 1030 240 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 1030 330 0 0 {name=Rmdt w=1e-06 l=1.2e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1030 360 0 0 {name=l31 lab=vss}
C {sg13g2_pr/rppd.sym} 820 -150 0 0 {name=Rmdn w=1e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1240 -150 0 0 {name=Rmdp w=1e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1030 -230 0 0 {name=Rmdc w=2e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1030 -260 0 0 {name=l32 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 740 -30 0 0 {name=Cmdn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 740 0 0 0 {name=l33 lab=vss}
C {devices/lab_wire.sym} 780 -60 0 0 {name=l34 lab=md_n}
C {sg13g2_pr/cap_cpara.sym} 1360 -70 0 0 {name=Cmdp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1360 -40 0 0 {name=l35 lab=vss}
C {devices/lab_wire.sym} 1300 -100 0 0 {name=l36 lab=md_p}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Qfm1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l37 lab=md_p}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 0 0 1 {name=Qfm2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l39 lab=md_n}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1900 0 0 0 {name=Qfm3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l41 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2060 0 0 1 {name=Qfm4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1660 120 0 0 {name=Qfm5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1640 120 0 0 {name=l43 lab=fn}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 120 0 1 {name=Qfm6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l45 lab=fp}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1810 240 0 0 {name=Qfmt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1790 240 0 0 {name=l47 lab=vbn}
C {devices/lab_pin.sym} 1830 240 0 0 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 1830 330 0 0 {name=Rfmt w=1e-06 l=1.2e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1830 360 0 0 {name=l49 lab=vss}
C {sg13g2_pr/rppd.sym} 1620 -150 0 0 {name=Rfmn w=1e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2040 -150 0 0 {name=Rfmp w=1e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1830 -230 0 0 {name=Rfmc w=2e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1830 -260 0 0 {name=l50 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 1540 -30 0 0 {name=Cfmn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l51 lab=vss}
C {devices/lab_wire.sym} 1580 -60 0 0 {name=l52 lab=fm_n}
C {sg13g2_pr/cap_cpara.sym} 2160 -70 0 0 {name=Cfmp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2160 -40 0 0 {name=l53 lab=vss}
C {devices/lab_wire.sym} 2100 -100 0 0 {name=l54 lab=fm_p}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Qfs1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l55 lab=fm_p}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2560 0 0 1 {name=Qfs2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l57 lab=fm_n}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 0 0 0 {name=Qfs3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l59 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2860 0 0 1 {name=Qfs4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2840 0 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2460 120 0 0 {name=Qfs5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2440 120 0 0 {name=l61 lab=fp}
C {devices/lab_pin.sym} 2480 120 0 0 {name=l62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 120 0 1 {name=Qfs6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 120 0 1 {name=l63 lab=fn}
C {devices/lab_pin.sym} 2780 120 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2610 240 0 0 {name=Qfst model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2590 240 0 0 {name=l65 lab=vbn}
C {devices/lab_pin.sym} 2630 240 0 0 {name=l66 lab=vss}
C {sg13g2_pr/rppd.sym} 2630 330 0 0 {name=Rfst w=1e-06 l=1.2e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2630 360 0 0 {name=l67 lab=vss}
C {sg13g2_pr/rppd.sym} 2420 -150 0 0 {name=Rfsn w=1e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2840 -150 0 0 {name=Rfsp w=1e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2630 -230 0 0 {name=Rfsc w=2e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2630 -260 0 0 {name=l68 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 2340 -30 0 0 {name=Cfsn model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l69 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2960 -70 0 0 {name=Cfsp model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 2960 -40 0 0 {name=l70 lab=vss}
