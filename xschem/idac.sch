v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {devices/ipin.sym} 200 -880 0 0 {name=p1 lab=h1_0}
C {devices/ipin.sym} 200 -860 0 0 {name=p2 lab=h1_1}
C {devices/ipin.sym} 200 -840 0 0 {name=p3 lab=h1_2}
C {devices/ipin.sym} 200 -820 0 0 {name=p4 lab=h1_3}
C {devices/ipin.sym} 200 -800 0 0 {name=p5 lab=h1_4}
C {devices/ipin.sym} 1300 -880 0 0 {name=p6 lab=trim_de_0}
C {devices/ipin.sym} 1300 -860 0 0 {name=p7 lab=trim_de_1}
C {devices/ipin.sym} 1300 -840 0 0 {name=p8 lab=trim_de_2}
C {devices/ipin.sym} 1300 -820 0 0 {name=p9 lab=trim_de_3}
C {devices/ipin.sym} 1300 -800 0 0 {name=p10 lab=trim_de_4}
C {devices/ipin.sym} 1300 -780 0 0 {name=p11 lab=trim_de_5}
C {devices/ipin.sym} 1300 -480 0 0 {name=p12 lab=trim_do_0}
C {devices/ipin.sym} 1300 -460 0 0 {name=p13 lab=trim_do_1}
C {devices/ipin.sym} 1300 -440 0 0 {name=p14 lab=trim_do_2}
C {devices/ipin.sym} 1300 -420 0 0 {name=p15 lab=trim_do_3}
C {devices/ipin.sym} 1300 -400 0 0 {name=p16 lab=trim_do_4}
C {devices/ipin.sym} 1300 -380 0 0 {name=p17 lab=trim_do_5}
C {devices/ipin.sym} 1300 -80 0 0 {name=p18 lab=trim_ee_0}
C {devices/ipin.sym} 1300 -60 0 0 {name=p19 lab=trim_ee_1}
C {devices/ipin.sym} 1300 -40 0 0 {name=p20 lab=trim_ee_2}
C {devices/ipin.sym} 1300 -20 0 0 {name=p21 lab=trim_ee_3}
C {devices/ipin.sym} 1300 0 0 0 {name=p22 lab=trim_ee_4}
C {devices/ipin.sym} 1300 20 0 0 {name=p23 lab=trim_ee_5}
C {devices/ipin.sym} 1300 320 0 0 {name=p24 lab=trim_eo_0}
C {devices/ipin.sym} 1300 340 0 0 {name=p25 lab=trim_eo_1}
C {devices/ipin.sym} 1300 360 0 0 {name=p26 lab=trim_eo_2}
C {devices/ipin.sym} 1300 380 0 0 {name=p27 lab=trim_eo_3}
C {devices/ipin.sym} 1300 400 0 0 {name=p28 lab=trim_eo_4}
C {devices/ipin.sym} 1300 420 0 0 {name=p29 lab=trim_eo_5}
C {devices/ipin.sym} 200 -380 0 0 {name=p30 lab=dlev_0}
C {devices/ipin.sym} 200 -360 0 0 {name=p31 lab=dlev_1}
C {devices/ipin.sym} 200 -340 0 0 {name=p32 lab=dlev_2}
C {devices/ipin.sym} 200 -320 0 0 {name=p33 lab=dlev_3}
C {devices/ipin.sym} 200 -300 0 0 {name=p34 lab=dlev_4}
C {devices/ipin.sym} 840 -350 0 0 {name=p35 lab=dlev_5}
C {devices/iopin.sym} 700 -840 0 0 {name=p36 lab=ih1_e}
C {devices/iopin.sym} 700 -760 0 0 {name=p37 lab=ih1_o}
C {devices/iopin.sym} 1800 -840 0 0 {name=p38 lab=itr_dep}
C {devices/iopin.sym} 1800 -760 0 0 {name=p39 lab=itr_den}
C {devices/iopin.sym} 1800 -440 0 0 {name=p40 lab=itr_dop}
C {devices/iopin.sym} 1800 -360 0 0 {name=p41 lab=itr_don}
C {devices/iopin.sym} 1800 -40 0 0 {name=p42 lab=itr_eep}
C {devices/iopin.sym} 1800 40 0 0 {name=p43 lab=itr_een}
C {devices/iopin.sym} 1800 360 0 0 {name=p44 lab=itr_eop}
C {devices/iopin.sym} 1800 440 0 0 {name=p45 lab=itr_eon}
C {devices/iopin.sym} 700 -340 0 0 {name=p46 lab=idlev_e}
C {devices/iopin.sym} 700 -260 0 0 {name=p47 lab=idlev_o}
C {devices/ipin.sym} -100 -1000 0 0 {name=p48 lab=vgn}
C {devices/iopin.sym} -100 -960 0 0 {name=p49 lab=vdd}
C {devices/iopin.sym} -100 -920 0 0 {name=p50 lab=vss}
T {H1 DAC} 320 -1020 0 0 0.4 0.4 {}
T {2 units per LSB on each phase} 320 -980 0 0 0.25 0.25 {}
C {xschem/idac_level.sym} 400 -800 0 0 {name=xh1}
N 200 -880 300 -880 {}
N 200 -860 300 -860 {}
N 200 -840 300 -840 {}
N 200 -820 300 -820 {}
N 200 -800 300 -800 {}
C {devices/lab_pin.sym} 300 -720 0 0 {name=l1 lab=vgn}
C {devices/lab_pin.sym} 400 -940 3 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 400 -660 1 0 {name=l3 lab=vss}
N 500 -840 560 -840 {}
N 560 -840 700 -840 {}
C {sg13g2_pr/cap_cpara.sym} 560 -870 2 0 {name=CW12 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 560 -900 3 0 {name=l4 lab=vss}
N 500 -760 560 -760 {}
N 560 -760 700 -760 {}
C {sg13g2_pr/cap_cpara.sym} 560 -730 0 0 {name=CW13 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 560 -700 1 0 {name=l5 lab=vss}
T {DLEV DAC} 320 -520 0 0 0.4 0.4 {}
T {bits 0 to 4 as in h1, bit 5 drawn beside} 320 -480 0 0 0.25 0.25 {}
C {xschem/idac_level.sym} 400 -300 0 0 {name=xdl}
N 200 -380 300 -380 {}
N 200 -360 300 -360 {}
N 200 -340 300 -340 {}
N 200 -320 300 -320 {}
N 200 -300 300 -300 {}
C {devices/lab_pin.sym} 300 -220 0 0 {name=l6 lab=vgn}
C {devices/lab_pin.sym} 400 -440 3 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 400 -160 1 0 {name=l8 lab=vss}
N 500 -340 560 -340 {}
N 560 -340 700 -340 {}
C {sg13g2_pr/cap_cpara.sym} 560 -370 2 0 {name=CW14 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 560 -400 3 0 {name=l9 lab=vss}
N 500 -260 560 -260 {}
N 560 -260 700 -260 {}
C {sg13g2_pr/cap_cpara.sym} 560 -230 0 0 {name=CW15 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 560 -200 1 0 {name=l10 lab=vss}
T {DLEV BIT 5} 860 -500 0 0 0.35 0.35 {}
N 840 -350 880 -350 {}
N 880 -400 880 -350 {}
N 880 -350 880 -300 {}
N 840 -350 840 -310 {}
C {sg13g2_pr/cap_cpara.sym} 840 -280 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 840 -250 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MP5 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MN5 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 2 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 920 -400 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 920 -300 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 920 -270 2 0 {name=l15 lab=vss}
N 920 -370 920 -350 {}
N 920 -350 920 -330 {}
N 920 -350 960 -350 {}
C {devices/lab_pin.sym} 960 -350 2 0 {name=l16 lab=dlev_5_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=ME5 model=sg13_lv_nmos w=8e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -100 0 1 {name=MDE5 model=sg13_lv_nmos w=8e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=MSE5 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=64 spiceprefix=X}
N 920 -130 920 -160 {}
C {devices/lab_pin.sym} 920 -160 2 0 {name=l17 lab=idlev_e}
N 920 -70 920 -50 {}
N 920 -50 960 -50 {}
N 960 -50 1000 -50 {}
N 1000 -50 1000 -70 {}
N 960 -50 960 -30 {}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l18 lab=dlev_5}
C {devices/lab_pin.sym} 1040 -100 2 0 {name=l19 lab=dlev_5_b}
C {devices/lab_pin.sym} 1000 -130 2 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 920 -100 2 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1000 -100 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l23 lab=vgn}
C {devices/lab_pin.sym} 960 0 2 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 960 30 2 0 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MO5 model=sg13_lv_nmos w=8e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 200 0 1 {name=MDO5 model=sg13_lv_nmos w=8e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 300 0 0 {name=MSO5 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=64 spiceprefix=X}
N 920 170 920 140 {}
C {devices/lab_pin.sym} 920 140 2 0 {name=l26 lab=idlev_o}
N 920 230 920 250 {}
N 920 250 960 250 {}
N 960 250 1000 250 {}
N 1000 250 1000 230 {}
N 960 250 960 270 {}
C {devices/lab_pin.sym} 880 200 0 0 {name=l27 lab=dlev_5}
C {devices/lab_pin.sym} 1040 200 2 0 {name=l28 lab=dlev_5_b}
C {devices/lab_pin.sym} 1000 170 2 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 920 200 2 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 300 0 0 {name=l32 lab=vgn}
C {devices/lab_pin.sym} 960 300 2 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 960 330 2 0 {name=l34 lab=vss}
T {DATA-LATCH TRIMS} 1420 -1020 0 0 0.4 0.4 {}
C {xschem/idac_trim_d.sym} 1500 -800 0 0 {name=xde}
N 1300 -880 1400 -880 {}
N 1300 -860 1400 -860 {}
N 1300 -840 1400 -840 {}
N 1300 -820 1400 -820 {}
N 1300 -800 1400 -800 {}
N 1300 -780 1400 -780 {}
C {devices/lab_pin.sym} 1400 -720 0 0 {name=l35 lab=vgn}
C {devices/lab_pin.sym} 1500 -940 3 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1500 -660 1 0 {name=l37 lab=vss}
N 1600 -840 1660 -840 {}
N 1660 -840 1800 -840 {}
C {sg13g2_pr/cap_cpara.sym} 1660 -870 2 0 {name=CW16 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1660 -900 3 0 {name=l38 lab=vss}
N 1600 -760 1660 -760 {}
N 1660 -760 1800 -760 {}
C {sg13g2_pr/cap_cpara.sym} 1660 -730 0 0 {name=CW17 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1660 -700 1 0 {name=l39 lab=vss}
C {xschem/idac_trim_d.sym} 1500 -400 0 0 {name=xdo}
N 1300 -480 1400 -480 {}
N 1300 -460 1400 -460 {}
N 1300 -440 1400 -440 {}
N 1300 -420 1400 -420 {}
N 1300 -400 1400 -400 {}
N 1300 -380 1400 -380 {}
C {devices/lab_pin.sym} 1400 -320 0 0 {name=l40 lab=vgn}
C {devices/lab_pin.sym} 1500 -540 3 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1500 -260 1 0 {name=l42 lab=vss}
N 1600 -440 1660 -440 {}
N 1660 -440 1800 -440 {}
C {sg13g2_pr/cap_cpara.sym} 1660 -470 2 0 {name=CW18 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1660 -500 3 0 {name=l43 lab=vss}
N 1600 -360 1660 -360 {}
N 1660 -360 1800 -360 {}
C {sg13g2_pr/cap_cpara.sym} 1660 -330 0 0 {name=CW19 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1660 -300 1 0 {name=l44 lab=vss}
T {ERROR-LATCH TRIMS} 1420 -220 0 0 0.4 0.4 {}
C {xschem/idac_trim_e.sym} 1500 0 0 0 {name=xee}
N 1300 -80 1400 -80 {}
N 1300 -60 1400 -60 {}
N 1300 -40 1400 -40 {}
N 1300 -20 1400 -20 {}
N 1300 0 1400 0 {}
N 1300 20 1400 20 {}
C {devices/lab_pin.sym} 1400 80 0 0 {name=l45 lab=vgn}
C {devices/lab_pin.sym} 1500 -140 3 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1500 140 1 0 {name=l47 lab=vss}
N 1600 -40 1660 -40 {}
N 1660 -40 1800 -40 {}
C {sg13g2_pr/cap_cpara.sym} 1660 -70 2 0 {name=CW20 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1660 -100 3 0 {name=l48 lab=vss}
N 1600 40 1660 40 {}
N 1660 40 1800 40 {}
C {sg13g2_pr/cap_cpara.sym} 1660 70 0 0 {name=CW21 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1660 100 1 0 {name=l49 lab=vss}
C {xschem/idac_trim_e.sym} 1500 400 0 0 {name=xeo}
N 1300 320 1400 320 {}
N 1300 340 1400 340 {}
N 1300 360 1400 360 {}
N 1300 380 1400 380 {}
N 1300 400 1400 400 {}
N 1300 420 1400 420 {}
C {devices/lab_pin.sym} 1400 480 0 0 {name=l50 lab=vgn}
C {devices/lab_pin.sym} 1500 260 3 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1500 540 1 0 {name=l52 lab=vss}
N 1600 360 1660 360 {}
N 1660 360 1800 360 {}
C {sg13g2_pr/cap_cpara.sym} 1660 330 2 0 {name=CW22 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1660 300 3 0 {name=l53 lab=vss}
N 1600 440 1660 440 {}
N 1660 440 1800 440 {}
C {sg13g2_pr/cap_cpara.sym} 1660 470 0 0 {name=CW23 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1660 500 1 0 {name=l54 lab=vss}
T {20 fF of wire on every output} 1420 600 0 0 0.25 0.25 {}
