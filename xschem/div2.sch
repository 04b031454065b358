v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {MASTER, OPEN ON CK LOW} -100 -300 0 0 0.4 0.4 {}
T {no common resistor, so the clock lines
sit one Vbe under vcc - 0.1 V} 60 -250 0 0 0.2 0.2 {}
T {rstn low turns the tail off. The
48 k bleed leaves it a few uA, so
the emitters keep a DC path} 330 440 0 0 0.2 0.2 {}
T {50 uA bleed picks the state
while the tails are off} -300 50 0 0 0.2 0.2 {}
T {SLAVE, OPEN ON CK HIGH} 800 -300 0 0 0.4 0.4 {}
T {CLOCK FOLLOWERS} 1640 -300 0 0 0.4 0.4 {}
T {drops 0.2 V so the tail stays
under 1.6 V Vce at fast} 1700 320 0 0 0.2 0.2 {}
T {EXPORT BUFFER AT THE DATA LEVEL} 2680 -400 0 0 0.4 0.4 {}
T {driven from the latch, not the follower,
to keep Vce under 1.6 V} 2680 350 0 0 0.2 0.2 {}
N -120 -60 -90 -60 {}
N -90 -60 -60 -60 {}
N -60 -60 20 -60 {}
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
N 80 180 155 180 {}
N 155 180 230 180 {}
N 230 180 380 180 {}
N 230 180 230 210 {}
N 230 270 230 285 {}
N 230 285 230 300 {}
N 230 360 230 375 {}
N 230 375 230 390 {}
N 230 375 265 375 {}
N 265 375 300 375 {}
N 780 -60 810 -60 {}
N 810 -60 840 -60 {}
N 840 -60 920 -60 {}
N 920 -120 920 -60 {}
N 920 -60 920 -30 {}
N 920 -60 1220 -60 {}
N 1220 -60 1220 -30 {}
N 1220 -60 1420 -60 {}
N 1420 -60 1420 0 {}
N 1420 0 1380 0 {}
N 1040 -30 1040 -100 {}
N 1040 -100 1150 -100 {}
N 1150 -100 1340 -100 {}
N 1340 -100 1340 -120 {}
N 1340 -100 1340 -30 {}
N 1340 -100 1400 -100 {}
N 1400 -100 1460 -100 {}
N 1150 -100 1150 0 {}
N 1150 0 1180 0 {}
N 920 30 920 60 {}
N 1040 30 1040 60 {}
N 920 60 980 60 {}
N 980 60 1040 60 {}
N 980 60 980 90 {}
N 1220 30 1220 60 {}
N 1340 30 1340 60 {}
N 1220 60 1280 60 {}
N 1280 60 1340 60 {}
N 1280 60 1280 90 {}
N 980 150 980 180 {}
N 1280 150 1280 180 {}
N 980 180 1055 180 {}
N 1055 180 1130 180 {}
N 1130 180 1280 180 {}
N 1130 180 1130 210 {}
N 1130 270 1130 285 {}
N 1130 285 1130 300 {}
N 1130 360 1130 375 {}
N 1130 375 1130 390 {}
N 1130 375 1165 375 {}
N 1165 375 1200 375 {}
N 1720 30 1720 60 {}
N 1720 60 1760 60 {}
N 1760 60 1800 60 {}
N 1720 60 1720 70 {}
N 1720 130 1720 140 {}
N 1720 200 1720 230 {}
N 1970 30 1970 60 {}
N 1970 60 2010 60 {}
N 2010 60 2050 60 {}
N 1970 60 1970 70 {}
N 1970 130 1970 140 {}
N 1970 200 1970 230 {}
N 2220 30 2220 60 {}
N 2220 60 2260 60 {}
N 2260 60 2300 60 {}
N 2220 60 2220 70 {}
N 2220 130 2220 140 {}
N 2220 200 2220 230 {}
N 2470 30 2470 60 {}
N 2470 60 2510 60 {}
N 2510 60 2550 60 {}
N 2470 60 2470 70 {}
N 2470 130 2470 140 {}
N 2470 200 2470 230 {}
N 2770 30 2770 60 {}
N 2890 30 2890 60 {}
N 2770 60 2830 60 {}
N 2830 60 2890 60 {}
N 2830 60 2830 90 {}
N 2830 150 2830 160 {}
N 2830 220 2830 250 {}
N 2770 -60 2770 -45 {}
N 2770 -45 2770 -30 {}
N 2890 -60 2890 -45 {}
N 2890 -45 2890 -30 {}
N 2770 -120 2830 -120 {}
N 2830 -120 2890 -120 {}
N 2830 -140 2830 -120 {}
N 2890 -45 2970 -45 {}
N 2970 -45 3050 -45 {}
N 2770 -45 2710 -45 {}
N 2710 -45 2710 -250 {}
N 2710 -250 2970 -250 {}
N 2970 -250 3050 -250 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=ckp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=ckn}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=rstn}
C {devices/opin.sym} 1800 60 0 0 {name=p4 lab=mp}
C {devices/opin.sym} 2050 60 0 0 {name=p5 lab=mn}
C {devices/opin.sym} 2300 60 0 0 {name=p6 lab=sp}
C {devices/opin.sym} 2550 60 0 0 {name=p7 lab=sn}
C {devices/opin.sym} 3050 -45 0 0 {name=p8 lab=kp}
C {devices/opin.sym} 3050 -250 0 0 {name=p9 lab=kn}
C {devices/ipin.sym} -400 -280 0 0 {name=p10 lab=vbn}
C {devices/iopin.sym} -400 -240 0 0 {name=p11 lab=vcc}
C {devices/iopin.sym} -400 -200 0 0 {name=p12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qm1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=s_n}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 0 0 1 {name=Qm2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 180 0 0 1 {name=l3 lab=s_p}
C {devices/lab_pin.sym} 140 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Qm3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 0 0 1 {name=Qm4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 120 0 0 {name=Qm5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 40 120 0 0 {name=l7 lab=ckn}
C {devices/lab_pin.sym} 80 120 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 120 0 1 {name=Qm6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 120 0 1 {name=l9 lab=ckp}
C {devices/lab_pin.sym} 380 120 0 0 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 210 240 0 0 {name=Qmt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 190 240 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 230 240 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 230 330 0 0 {name=Rmt w=1e-06 l=3.85e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 210 420 0 0 {name=Mmt model=sg13_lv_nmos w=10u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 190 420 0 0 {name=l13 lab=rstn}
C {devices/lab_pin.sym} 230 450 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 230 420 0 0 {name=l15 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -150 0 0 {name=Rmn w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l16 lab=vcc}
C {sg13g2_pr/rppd.sym} 440 -150 0 0 {name=Rmp w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l17 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} -60 -30 0 0 {name=Cmn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -60 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} -120 -30 0 0 {name=Rbm w=5e-07 l=9.2e-05 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 0 0 0 {name=l19 lab=vss}
C {devices/lab_wire.sym} -90 -60 0 0 {name=l20 lab=m_n}
C {sg13g2_pr/cap_cpara.sym} 560 -70 0 0 {name=Cmp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 560 -40 0 0 {name=l21 lab=vss}
C {devices/lab_wire.sym} 500 -100 0 0 {name=l22 lab=m_p}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Qs1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l23 lab=m_p}
C {devices/lab_pin.sym} 920 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1060 0 0 1 {name=Qs2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l25 lab=m_n}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Qs3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l27 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1360 0 0 1 {name=Qs4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 120 0 0 {name=Qs5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 940 120 0 0 {name=l29 lab=ckp}
C {devices/lab_pin.sym} 980 120 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 120 0 1 {name=Qs6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l31 lab=ckn}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1110 240 0 0 {name=Qst model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1090 240 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 1130 240 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 1130 330 0 0 {name=Rst w=1e-06 l=3.85e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 420 0 0 {name=Mst model=sg13_lv_nmos w=10u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1090 420 0 0 {name=l35 lab=rstn}
C {devices/lab_pin.sym} 1130 450 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1130 420 0 0 {name=l37 lab=vss}
C {sg13g2_pr/rppd.sym} 920 -150 0 0 {name=Rsn w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l38 lab=vcc}
C {sg13g2_pr/rppd.sym} 1340 -150 0 0 {name=Rsp w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -180 0 0 {name=l39 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 840 -30 0 0 {name=Csn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 840 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 780 -30 0 0 {name=Rbs w=5e-07 l=9.2e-05 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l41 lab=vss}
C {devices/lab_wire.sym} 810 -60 0 0 {name=l42 lab=s_n}
C {sg13g2_pr/cap_cpara.sym} 1460 -70 0 0 {name=Csp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1460 -40 0 0 {name=l43 lab=vss}
C {devices/lab_wire.sym} 1400 -100 0 0 {name=l44 lab=s_p}
C {sg13g2_pr/npn13G2.sym} 1700 0 0 0 {name=Qfmp model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l45 lab=m_p}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l46 lab=vcc}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l47 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 90 0 0 {name=Cfmp model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1760 120 0 0 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 1720 100 0 0 {name=Rfmpd w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1700 170 0 0 {name=Qfmpt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l49 lab=vbn}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 1720 260 0 0 {name=Rfmpt w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 0 {name=l51 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1950 0 0 0 {name=Qfmn model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1930 0 0 0 {name=l52 lab=m_n}
C {devices/lab_pin.sym} 1970 -30 0 0 {name=l53 lab=vcc}
C {devices/lab_pin.sym} 1970 0 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2010 90 0 0 {name=Cfmn model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2010 120 0 0 {name=l55 lab=vss}
C {sg13g2_pr/rppd.sym} 1970 100 0 0 {name=Rfmnd w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1950 170 0 0 {name=Qfmnt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1930 170 0 0 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 1970 170 0 0 {name=l57 lab=vss}
C {sg13g2_pr/rppd.sym} 1970 260 0 0 {name=Rfmnt w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1970 290 0 0 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=Qfsp model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l59 lab=s_p}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l60 lab=vcc}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l61 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2260 90 0 0 {name=Cfsp model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2260 120 0 0 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 2220 100 0 0 {name=Rfspd w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2200 170 0 0 {name=Qfspt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2180 170 0 0 {name=l63 lab=vbn}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 2220 260 0 0 {name=Rfspt w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 290 0 0 {name=l65 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2450 0 0 0 {name=Qfsn model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2430 0 0 0 {name=l66 lab=s_n}
C {devices/lab_pin.sym} 2470 -30 0 0 {name=l67 lab=vcc}
C {devices/lab_pin.sym} 2470 0 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2510 90 0 0 {name=Cfsn model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2510 120 0 0 {name=l69 lab=vss}
C {sg13g2_pr/rppd.sym} 2470 100 0 0 {name=Rfsnd w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2450 170 0 0 {name=Qfsnt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2430 170 0 0 {name=l70 lab=vbn}
C {devices/lab_pin.sym} 2470 170 0 0 {name=l71 lab=vss}
C {sg13g2_pr/rppd.sym} 2470 260 0 0 {name=Rfsnt w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2470 290 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2750 0 0 0 {name=Qk1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2730 0 0 0 {name=l73 lab=m_p}
C {devices/lab_pin.sym} 2770 0 0 0 {name=l74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2910 0 0 1 {name=Qk2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2930 0 0 1 {name=l75 lab=m_n}
C {devices/lab_pin.sym} 2890 0 0 0 {name=l76 lab=vss}
C {sg13g2_pr/rppd.sym} 2830 120 0 0 {name=Rkd w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2810 190 0 0 {name=Qkt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2790 190 0 0 {name=l77 lab=vbn}
C {devices/lab_pin.sym} 2830 190 0 0 {name=l78 lab=vss}
C {sg13g2_pr/rppd.sym} 2830 280 0 0 {name=Rkt w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2830 310 0 0 {name=l79 lab=vss}
C {sg13g2_pr/rppd.sym} 2770 -90 0 0 {name=Rkn w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2890 -90 0 0 {name=Rkp w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2830 -170 0 0 {name=Rkc w=2e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2830 -200 0 0 {name=l80 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 2970 -15 0 0 {name=Ckp model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 2970 15 0 0 {name=l81 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2970 -220 0 0 {name=Ckn model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 2970 -190 0 0 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 300 405 0 0 {name=Rmr w=5e-07 l=9.2e-05 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 435 0 0 {name=l83 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 405 0 0 {name=Rsr w=5e-07 l=9.2e-05 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 435 0 0 {name=l84 lab=vss}
C {devices/lab_wire.sym} 155 180 0 0 {name=l85 lab=m_tail}
C {devices/lab_wire.sym} 230 285 0 0 {name=l86 lab=m_te}
C {devices/lab_wire.sym} 265 375 0 0 {name=l87 lab=m_ts}
C {devices/lab_wire.sym} 1055 180 0 0 {name=l88 lab=s_tail}
C {devices/lab_wire.sym} 1130 285 0 0 {name=l89 lab=s_te}
C {devices/lab_wire.sym} 1165 375 0 0 {name=l90 lab=s_ts}
