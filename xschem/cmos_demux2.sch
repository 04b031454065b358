v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {CLOCK BUFFER} -440 -460 0 0 0.4 0.4 {}
T {FLOP A, takes d on the rising edge} -440 -200 0 0 0.4 0.4 {}
T {FLOP B, moves it to the falling edge beside the next bit} 710 -200 0 0 0.4 0.4 {}
T {FLOP C, takes d on the falling edge} -440 450 0 0 0.4 0.4 {}
T {0.15u feedback: the input gate
overrides it at every corner} -140 380 0 0 0.2 0.2 {}
C {devices/ipin.sym} -520 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -460 -300 0 0 {name=p2 lab=clk}
C {devices/opin.sym} 1990 0 0 0 {name=p3 lab=q0}
C {devices/opin.sym} 840 650 0 0 {name=p4 lab=q1}
C {devices/iopin.sym} -460 -540 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -460 -510 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -350 0 0 {name=MK1P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -250 0 0 {name=MK1N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -340 -380 1 0 {name=lk1 lab=vdd}
C {devices/lab_pin.sym} -340 -220 3 0 {name=lk2 lab=vss}
C {devices/lab_pin.sym} -300 -350 0 1 {name=lk3 lab=vdd}
C {devices/lab_pin.sym} -300 -250 0 1 {name=lk4 lab=vss}
C {devices/lab_wire.sym} -290 -300 0 0 {name=lk5 lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -350 0 0 {name=MK2P model=sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -250 0 0 {name=MK2N model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -180 -380 1 0 {name=lk6 lab=vdd}
C {devices/lab_pin.sym} -180 -220 3 0 {name=lk7 lab=vss}
C {devices/lab_pin.sym} -140 -350 0 1 {name=lk8 lab=vdd}
C {devices/lab_pin.sym} -140 -250 0 1 {name=lk9 lab=vss}
C {devices/lab_pin.sym} -100 -300 0 1 {name=lk10 lab=ck}
C {sg13g2_pr/cap_cpara.sym} -480 60 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -480 90 3 0 {name=lw1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1930 60 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1930 90 3 0 {name=lw2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 710 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 780 740 3 0 {name=lw3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -50 3 0 {name=MAT1P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 50 1 0 {name=MAT1N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 -30 0 0 {name=la1 lab=ck}
C {devices/lab_pin.sym} -360 30 0 0 {name=la2 lab=ckb}
C {devices/lab_pin.sym} -360 -90 1 0 {name=la3 lab=vdd}
C {devices/lab_pin.sym} -360 90 3 0 {name=la4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -50 0 0 {name=MAI1P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 50 0 0 {name=MAI1N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 -80 1 0 {name=la5 lab=vdd}
C {devices/lab_pin.sym} -140 80 3 0 {name=la6 lab=vss}
C {devices/lab_pin.sym} -100 -50 0 1 {name=la7 lab=vdd}
C {devices/lab_pin.sym} -100 50 0 1 {name=la8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 90 -50 3 0 {name=MAT3P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 90 50 1 0 {name=MAT3N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 90 -30 0 0 {name=la9 lab=ckb}
C {devices/lab_pin.sym} 90 30 0 0 {name=la10 lab=ck}
C {devices/lab_pin.sym} 90 -90 1 0 {name=la11 lab=vdd}
C {devices/lab_pin.sym} 90 90 3 0 {name=la12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -50 0 0 {name=MAI3P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 50 0 0 {name=MAI3N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -80 1 0 {name=la13 lab=vdd}
C {devices/lab_pin.sym} 360 80 3 0 {name=la14 lab=vss}
C {devices/lab_pin.sym} 400 -50 0 1 {name=la15 lab=vdd}
C {devices/lab_pin.sym} 400 50 0 1 {name=la16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -50 0 0 {name=MAI5P model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 50 0 0 {name=MAI5N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -80 1 0 {name=la17 lab=vdd}
C {devices/lab_pin.sym} 660 80 3 0 {name=la18 lab=vss}
C {devices/lab_pin.sym} 700 -50 0 1 {name=la19 lab=vdd}
C {devices/lab_pin.sym} 700 50 0 1 {name=la20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 200 3 0 {name=MAT2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 300 1 0 {name=MAT2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -250 220 0 0 {name=la21 lab=ckb}
C {devices/lab_pin.sym} -250 280 0 0 {name=la22 lab=ck}
C {devices/lab_pin.sym} -250 160 1 0 {name=la23 lab=vdd}
C {devices/lab_pin.sym} -250 340 3 0 {name=la24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 200 0 1 {name=MAI2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 300 0 1 {name=MAI2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -60 170 1 0 {name=la25 lab=vdd}
C {devices/lab_pin.sym} -60 330 3 0 {name=la26 lab=vss}
C {devices/lab_pin.sym} -100 200 0 0 {name=la27 lab=vdd}
C {devices/lab_pin.sym} -100 300 0 0 {name=la28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 200 3 0 {name=MAT4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 300 1 0 {name=MAT4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 230 220 0 0 {name=la29 lab=ck}
C {devices/lab_pin.sym} 230 280 0 0 {name=la30 lab=ckb}
C {devices/lab_pin.sym} 230 160 1 0 {name=la31 lab=vdd}
C {devices/lab_pin.sym} 230 340 3 0 {name=la32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 1 {name=MAI4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 1 {name=MAI4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 170 1 0 {name=la33 lab=vdd}
C {devices/lab_pin.sym} 440 330 3 0 {name=la34 lab=vss}
C {devices/lab_pin.sym} 400 200 0 0 {name=la35 lab=vdd}
C {devices/lab_pin.sym} 400 300 0 0 {name=la36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 790 -50 3 0 {name=MBT1P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 50 1 0 {name=MBT1N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 790 -30 0 0 {name=lb1 lab=ckb}
C {devices/lab_pin.sym} 790 30 0 0 {name=lb2 lab=ck}
C {devices/lab_pin.sym} 790 -90 1 0 {name=lb3 lab=vdd}
C {devices/lab_pin.sym} 790 90 3 0 {name=lb4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 -50 0 0 {name=MBI1P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 50 0 0 {name=MBI1N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1010 -80 1 0 {name=lb5 lab=vdd}
C {devices/lab_pin.sym} 1010 80 3 0 {name=lb6 lab=vss}
C {devices/lab_pin.sym} 1050 -50 0 1 {name=lb7 lab=vdd}
C {devices/lab_pin.sym} 1050 50 0 1 {name=lb8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -50 3 0 {name=MBT3P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 50 1 0 {name=MBT3N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=lb9 lab=ck}
C {devices/lab_pin.sym} 1240 30 0 0 {name=lb10 lab=ckb}
C {devices/lab_pin.sym} 1240 -90 1 0 {name=lb11 lab=vdd}
C {devices/lab_pin.sym} 1240 90 3 0 {name=lb12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1490 -50 0 0 {name=MBI3P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1490 50 0 0 {name=MBI3N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1510 -80 1 0 {name=lb13 lab=vdd}
C {devices/lab_pin.sym} 1510 80 3 0 {name=lb14 lab=vss}
C {devices/lab_pin.sym} 1550 -50 0 1 {name=lb15 lab=vdd}
C {devices/lab_pin.sym} 1550 50 0 1 {name=lb16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1790 -50 0 0 {name=MBI5P model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1790 50 0 0 {name=MBI5N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1810 -80 1 0 {name=lb17 lab=vdd}
C {devices/lab_pin.sym} 1810 80 3 0 {name=lb18 lab=vss}
C {devices/lab_pin.sym} 1850 -50 0 1 {name=lb19 lab=vdd}
C {devices/lab_pin.sym} 1850 50 0 1 {name=lb20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 3 0 {name=MBT2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 1 0 {name=MBT2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 220 0 0 {name=lb21 lab=ck}
C {devices/lab_pin.sym} 900 280 0 0 {name=lb22 lab=ckb}
C {devices/lab_pin.sym} 900 160 1 0 {name=lb23 lab=vdd}
C {devices/lab_pin.sym} 900 340 3 0 {name=lb24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1110 200 0 1 {name=MBI2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 300 0 1 {name=MBI2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1090 170 1 0 {name=lb25 lab=vdd}
C {devices/lab_pin.sym} 1090 330 3 0 {name=lb26 lab=vss}
C {devices/lab_pin.sym} 1050 200 0 0 {name=lb27 lab=vdd}
C {devices/lab_pin.sym} 1050 300 0 0 {name=lb28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 200 3 0 {name=MBT4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 300 1 0 {name=MBT4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 220 0 0 {name=lb29 lab=ckb}
C {devices/lab_pin.sym} 1380 280 0 0 {name=lb30 lab=ck}
C {devices/lab_pin.sym} 1380 160 1 0 {name=lb31 lab=vdd}
C {devices/lab_pin.sym} 1380 340 3 0 {name=lb32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1610 200 0 1 {name=MBI4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 300 0 1 {name=MBI4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1590 170 1 0 {name=lb33 lab=vdd}
C {devices/lab_pin.sym} 1590 330 3 0 {name=lb34 lab=vss}
C {devices/lab_pin.sym} 1550 200 0 0 {name=lb35 lab=vdd}
C {devices/lab_pin.sym} 1550 300 0 0 {name=lb36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 600 3 0 {name=MCT1P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 700 1 0 {name=MCT1N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 620 0 0 {name=lc1 lab=ckb}
C {devices/lab_pin.sym} -360 680 0 0 {name=lc2 lab=ck}
C {devices/lab_pin.sym} -360 560 1 0 {name=lc3 lab=vdd}
C {devices/lab_pin.sym} -360 740 3 0 {name=lc4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 600 0 0 {name=MCI1P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 700 0 0 {name=MCI1N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 570 1 0 {name=lc5 lab=vdd}
C {devices/lab_pin.sym} -140 730 3 0 {name=lc6 lab=vss}
C {devices/lab_pin.sym} -100 600 0 1 {name=lc7 lab=vdd}
C {devices/lab_pin.sym} -100 700 0 1 {name=lc8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 90 600 3 0 {name=MCT3P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 90 700 1 0 {name=MCT3N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 90 620 0 0 {name=lc9 lab=ck}
C {devices/lab_pin.sym} 90 680 0 0 {name=lc10 lab=ckb}
C {devices/lab_pin.sym} 90 560 1 0 {name=lc11 lab=vdd}
C {devices/lab_pin.sym} 90 740 3 0 {name=lc12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 600 0 0 {name=MCI3P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 700 0 0 {name=MCI3N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 570 1 0 {name=lc13 lab=vdd}
C {devices/lab_pin.sym} 360 730 3 0 {name=lc14 lab=vss}
C {devices/lab_pin.sym} 400 600 0 1 {name=lc15 lab=vdd}
C {devices/lab_pin.sym} 400 700 0 1 {name=lc16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=MCI5P model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 700 0 0 {name=MCI5N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 1 0 {name=lc17 lab=vdd}
C {devices/lab_pin.sym} 660 730 3 0 {name=lc18 lab=vss}
C {devices/lab_pin.sym} 700 600 0 1 {name=lc19 lab=vdd}
C {devices/lab_pin.sym} 700 700 0 1 {name=lc20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 850 3 0 {name=MCT2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 950 1 0 {name=MCT2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -250 870 0 0 {name=lc21 lab=ck}
C {devices/lab_pin.sym} -250 930 0 0 {name=lc22 lab=ckb}
C {devices/lab_pin.sym} -250 810 1 0 {name=lc23 lab=vdd}
C {devices/lab_pin.sym} -250 990 3 0 {name=lc24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 850 0 1 {name=MCI2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 950 0 1 {name=MCI2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -60 820 1 0 {name=lc25 lab=vdd}
C {devices/lab_pin.sym} -60 980 3 0 {name=lc26 lab=vss}
C {devices/lab_pin.sym} -100 850 0 0 {name=lc27 lab=vdd}
C {devices/lab_pin.sym} -100 950 0 0 {name=lc28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 850 3 0 {name=MCT4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 950 1 0 {name=MCT4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 230 870 0 0 {name=lc29 lab=ckb}
C {devices/lab_pin.sym} 230 930 0 0 {name=lc30 lab=ck}
C {devices/lab_pin.sym} 230 810 1 0 {name=lc31 lab=vdd}
C {devices/lab_pin.sym} 230 990 3 0 {name=lc32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 850 0 1 {name=MCI4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 950 0 1 {name=MCI4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 820 1 0 {name=lc33 lab=vdd}
C {devices/lab_pin.sym} 440 980 3 0 {name=lc34 lab=vss}
C {devices/lab_pin.sym} 400 850 0 0 {name=lc35 lab=vdd}
C {devices/lab_pin.sym} 400 950 0 0 {name=lc36 lab=vss}
N -460 -300 -400 -300 {lab=clk}
N -380 -350 -400 -350 {lab=clk}
N -400 -350 -400 -300 {lab=clk}
N -400 -300 -400 -250 {lab=clk}
N -400 -250 -380 -250 {lab=clk}
N -340 -350 -300 -350 {lab=vdd}
N -340 -250 -300 -250 {lab=vss}
N -340 -320 -340 -300 {lab=ckb}
N -340 -300 -340 -280 {lab=ckb}
N -340 -300 -290 -300 {lab=ckb}
N -290 -300 -240 -300 {lab=ckb}
N -220 -350 -240 -350 {lab=ckb}
N -240 -350 -240 -300 {lab=ckb}
N -240 -300 -240 -250 {lab=ckb}
N -240 -250 -220 -250 {lab=ckb}
N -180 -350 -140 -350 {lab=vdd}
N -180 -250 -140 -250 {lab=vss}
N -180 -320 -180 -300 {lab=ck}
N -180 -300 -180 -280 {lab=ck}
N -180 -300 -100 -300 {lab=ck}
N -520 0 -480 0 {lab=d}
N -480 0 -420 0 {lab=d}
N -480 0 -480 30 {lab=d}
N -420 0 -390 0 {lab=d}
N -420 0 -420 650 {lab=d}
N -420 650 -390 650 {lab=d}
N 660 0 760 0 {lab=ea}
N 1810 0 1930 0 {lab=q0}
N 1930 0 1990 0 {lab=q0}
N 1930 0 1930 30 {lab=q0}
N 660 650 780 650 {lab=q1}
N 780 650 840 650 {lab=q1}
N 780 650 780 680 {lab=q1}
N -390 -70 -390 0 {lab=d}
N -390 0 -390 70 {lab=d}
N -360 -70 -360 -90 {lab=vdd}
N -360 70 -360 90 {lab=vss}
N -330 -70 -330 0 {lab=a_m1}
N -330 0 -330 70 {lab=a_m1}
N -330 0 -280 0 {lab=a_m1}
N -280 0 -200 0 {lab=a_m1}
N -280 0 -280 180 {lab=a_m1}
N -180 -50 -200 -50 {lab=a_m1}
N -200 -50 -200 0 {lab=a_m1}
N -200 0 -200 50 {lab=a_m1}
N -200 50 -180 50 {lab=a_m1}
N -140 -50 -100 -50 {lab=vdd}
N -140 50 -100 50 {lab=vss}
N -140 -20 -140 0 {lab=a_m2}
N -140 0 -140 20 {lab=a_m2}
N -140 0 0 0 {lab=a_m2}
N 0 0 60 0 {lab=a_m2}
N 0 0 0 200 {lab=a_m2}
N 60 -70 60 0 {lab=a_m2}
N 60 0 60 70 {lab=a_m2}
N 90 -70 90 -90 {lab=vdd}
N 90 70 90 90 {lab=vss}
N 120 -70 120 0 {lab=a_s1}
N 120 0 120 70 {lab=a_s1}
N 120 0 200 0 {lab=a_s1}
N 200 0 240 0 {lab=a_s1}
N 240 0 300 0 {lab=a_s1}
N 200 0 200 180 {lab=a_s1}
N 240 0 240 -140 {lab=a_s1}
N 320 -50 300 -50 {lab=a_s1}
N 300 -50 300 0 {lab=a_s1}
N 300 0 300 50 {lab=a_s1}
N 300 50 320 50 {lab=a_s1}
N 360 -50 400 -50 {lab=vdd}
N 360 50 400 50 {lab=vss}
N 360 -20 360 0 {lab=a_s2}
N 360 0 360 20 {lab=a_s2}
N 360 0 500 0 {lab=a_s2}
N 500 0 500 200 {lab=a_s2}
N 240 -140 600 -140 {lab=a_s1}
N 600 -140 600 -50 {lab=a_s1}
N 620 -50 600 -50 {lab=a_s1}
N 600 -50 600 0 {lab=a_s1}
N 600 0 600 50 {lab=a_s1}
N 600 50 620 50 {lab=a_s1}
N 660 -50 700 -50 {lab=vdd}
N 660 50 700 50 {lab=vss}
N 660 -20 660 0 {lab=ea}
N 660 0 660 20 {lab=ea}
N -280 180 -280 250 {lab=a_m1}
N -280 250 -280 320 {lab=a_m1}
N -220 180 -220 250 {lab=a_m3}
N -220 250 -220 320 {lab=a_m3}
N -250 180 -250 160 {lab=vdd}
N -250 320 -250 340 {lab=vss}
N -60 230 -60 250 {lab=a_m3}
N -60 250 -60 270 {lab=a_m3}
N -60 250 -220 250 {lab=a_m3}
N -60 200 -100 200 {lab=vdd}
N -60 300 -100 300 {lab=vss}
N -20 200 0 200 {lab=a_m2}
N 0 200 0 250 {lab=a_m2}
N 0 250 0 300 {lab=a_m2}
N 0 300 -20 300 {lab=a_m2}
N 200 180 200 250 {lab=a_s1}
N 200 250 200 320 {lab=a_s1}
N 260 180 260 250 {lab=a_s3}
N 260 250 260 320 {lab=a_s3}
N 230 180 230 160 {lab=vdd}
N 230 320 230 340 {lab=vss}
N 440 230 440 250 {lab=a_s3}
N 440 250 440 270 {lab=a_s3}
N 440 250 260 250 {lab=a_s3}
N 440 200 400 200 {lab=vdd}
N 440 300 400 300 {lab=vss}
N 480 200 500 200 {lab=a_s2}
N 500 200 500 250 {lab=a_s2}
N 500 250 500 300 {lab=a_s2}
N 500 300 480 300 {lab=a_s2}
N 760 -70 760 0 {lab=ea}
N 760 0 760 70 {lab=ea}
N 790 -70 790 -90 {lab=vdd}
N 790 70 790 90 {lab=vss}
N 820 -70 820 0 {lab=b_m1}
N 820 0 820 70 {lab=b_m1}
N 820 0 870 0 {lab=b_m1}
N 870 0 950 0 {lab=b_m1}
N 870 0 870 180 {lab=b_m1}
N 970 -50 950 -50 {lab=b_m1}
N 950 -50 950 0 {lab=b_m1}
N 950 0 950 50 {lab=b_m1}
N 950 50 970 50 {lab=b_m1}
N 1010 -50 1050 -50 {lab=vdd}
N 1010 50 1050 50 {lab=vss}
N 1010 -20 1010 0 {lab=b_m2}
N 1010 0 1010 20 {lab=b_m2}
N 1010 0 1150 0 {lab=b_m2}
N 1150 0 1210 0 {lab=b_m2}
N 1150 0 1150 200 {lab=b_m2}
N 1210 -70 1210 0 {lab=b_m2}
N 1210 0 1210 70 {lab=b_m2}
N 1240 -70 1240 -90 {lab=vdd}
N 1240 70 1240 90 {lab=vss}
N 1270 -70 1270 0 {lab=b_s1}
N 1270 0 1270 70 {lab=b_s1}
N 1270 0 1350 0 {lab=b_s1}
N 1350 0 1390 0 {lab=b_s1}
N 1390 0 1450 0 {lab=b_s1}
N 1350 0 1350 180 {lab=b_s1}
N 1390 0 1390 -140 {lab=b_s1}
N 1470 -50 1450 -50 {lab=b_s1}
N 1450 -50 1450 0 {lab=b_s1}
N 1450 0 1450 50 {lab=b_s1}
N 1450 50 1470 50 {lab=b_s1}
N 1510 -50 1550 -50 {lab=vdd}
N 1510 50 1550 50 {lab=vss}
N 1510 -20 1510 0 {lab=b_s2}
N 1510 0 1510 20 {lab=b_s2}
N 1510 0 1650 0 {lab=b_s2}
N 1650 0 1650 200 {lab=b_s2}
N 1390 -140 1750 -140 {lab=b_s1}
N 1750 -140 1750 -50 {lab=b_s1}
N 1770 -50 1750 -50 {lab=b_s1}
N 1750 -50 1750 0 {lab=b_s1}
N 1750 0 1750 50 {lab=b_s1}
N 1750 50 1770 50 {lab=b_s1}
N 1810 -50 1850 -50 {lab=vdd}
N 1810 50 1850 50 {lab=vss}
N 1810 -20 1810 0 {lab=q0}
N 1810 0 1810 20 {lab=q0}
N 870 180 870 250 {lab=b_m1}
N 870 250 870 320 {lab=b_m1}
N 930 180 930 250 {lab=b_m3}
N 930 250 930 320 {lab=b_m3}
N 900 180 900 160 {lab=vdd}
N 900 320 900 340 {lab=vss}
N 1090 230 1090 250 {lab=b_m3}
N 1090 250 1090 270 {lab=b_m3}
N 1090 250 930 250 {lab=b_m3}
N 1090 200 1050 200 {lab=vdd}
N 1090 300 1050 300 {lab=vss}
N 1130 200 1150 200 {lab=b_m2}
N 1150 200 1150 250 {lab=b_m2}
N 1150 250 1150 300 {lab=b_m2}
N 1150 300 1130 300 {lab=b_m2}
N 1350 180 1350 250 {lab=b_s1}
N 1350 250 1350 320 {lab=b_s1}
N 1410 180 1410 250 {lab=b_s3}
N 1410 250 1410 320 {lab=b_s3}
N 1380 180 1380 160 {lab=vdd}
N 1380 320 1380 340 {lab=vss}
N 1590 230 1590 250 {lab=b_s3}
N 1590 250 1590 270 {lab=b_s3}
N 1590 250 1410 250 {lab=b_s3}
N 1590 200 1550 200 {lab=vdd}
N 1590 300 1550 300 {lab=vss}
N 1630 200 1650 200 {lab=b_s2}
N 1650 200 1650 250 {lab=b_s2}
N 1650 250 1650 300 {lab=b_s2}
N 1650 300 1630 300 {lab=b_s2}
N -390 580 -390 650 {lab=d}
N -390 650 -390 720 {lab=d}
N -360 580 -360 560 {lab=vdd}
N -360 720 -360 740 {lab=vss}
N -330 580 -330 650 {lab=c_m1}
N -330 650 -330 720 {lab=c_m1}
N -330 650 -280 650 {lab=c_m1}
N -280 650 -200 650 {lab=c_m1}
N -280 650 -280 830 {lab=c_m1}
N -180 600 -200 600 {lab=c_m1}
N -200 600 -200 650 {lab=c_m1}
N -200 650 -200 700 {lab=c_m1}
N -200 700 -180 700 {lab=c_m1}
N -140 600 -100 600 {lab=vdd}
N -140 700 -100 700 {lab=vss}
N -140 630 -140 650 {lab=c_m2}
N -140 650 -140 670 {lab=c_m2}
N -140 650 0 650 {lab=c_m2}
N 0 650 60 650 {lab=c_m2}
N 0 650 0 850 {lab=c_m2}
N 60 580 60 650 {lab=c_m2}
N 60 650 60 720 {lab=c_m2}
N 90 580 90 560 {lab=vdd}
N 90 720 90 740 {lab=vss}
N 120 580 120 650 {lab=c_s1}
N 120 650 120 720 {lab=c_s1}
N 120 650 200 650 {lab=c_s1}
N 200 650 240 650 {lab=c_s1}
N 240 650 300 650 {lab=c_s1}
N 200 650 200 830 {lab=c_s1}
N 240 650 240 510 {lab=c_s1}
N 320 600 300 600 {lab=c_s1}
N 300 600 300 650 {lab=c_s1}
N 300 650 300 700 {lab=c_s1}
N 300 700 320 700 {lab=c_s1}
N 360 600 400 600 {lab=vdd}
N 360 700 400 700 {lab=vss}
N 360 630 360 650 {lab=c_s2}
N 360 650 360 670 {lab=c_s2}
N 360 650 500 650 {lab=c_s2}
N 500 650 500 850 {lab=c_s2}
N 240 510 600 510 {lab=c_s1}
N 600 510 600 600 {lab=c_s1}
N 620 600 600 600 {lab=c_s1}
N 600 600 600 650 {lab=c_s1}
N 600 650 600 700 {lab=c_s1}
N 600 700 620 700 {lab=c_s1}
N 660 600 700 600 {lab=vdd}
N 660 700 700 700 {lab=vss}
N 660 630 660 650 {lab=q1}
N 660 650 660 670 {lab=q1}
N -280 830 -280 900 {lab=c_m1}
N -280 900 -280 970 {lab=c_m1}
N -220 830 -220 900 {lab=c_m3}
N -220 900 -220 970 {lab=c_m3}
N -250 830 -250 810 {lab=vdd}
N -250 970 -250 990 {lab=vss}
N -60 880 -60 900 {lab=c_m3}
N -60 900 -60 920 {lab=c_m3}
N -60 900 -220 900 {lab=c_m3}
N -60 850 -100 850 {lab=vdd}
N -60 950 -100 950 {lab=vss}
N -20 850 0 850 {lab=c_m2}
N 0 850 0 900 {lab=c_m2}
N 0 900 0 950 {lab=c_m2}
N 0 950 -20 950 {lab=c_m2}
N 200 830 200 900 {lab=c_s1}
N 200 900 200 970 {lab=c_s1}
N 260 830 260 900 {lab=c_s3}
N 260 900 260 970 {lab=c_s3}
N 230 830 230 810 {lab=vdd}
N 230 970 230 990 {lab=vss}
N 440 880 440 900 {lab=c_s3}
N 440 900 440 920 {lab=c_s3}
N 440 900 260 900 {lab=c_s3}
N 440 850 400 850 {lab=vdd}
N 440 950 400 950 {lab=vss}
N 480 850 500 850 {lab=c_s2}
N 500 850 500 900 {lab=c_s2}
N 500 900 500 950 {lab=c_s2}
N 500 950 480 950 {lab=c_s2}
