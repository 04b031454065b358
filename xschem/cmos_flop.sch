v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {CLOCK BUFFER} -440 -460 0 0 0.4 0.4 {}
T {MASTER, open while clk is low} -440 -200 0 0 0.4 0.4 {}
T {SLAVE} 40 -200 0 0 0.4 0.4 {}
T {0.15u feedback: the input gate
overrides it at every corner} -140 380 0 0 0.2 0.2 {}
C {devices/ipin.sym} -460 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -460 -300 0 0 {name=p2 lab=clk}
C {devices/opin.sym} 840 0 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -460 -540 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -460 -510 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -350 0 0 {name=MK1P model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -250 0 0 {name=MK1N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -340 -380 1 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -340 -220 3 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -300 -350 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -300 -250 0 1 {name=l4 lab=vss}
C {devices/lab_wire.sym} -290 -300 0 0 {name=l5 lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -350 0 0 {name=MK2P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -250 0 0 {name=MK2N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -180 -380 1 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -180 -220 3 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -140 -350 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} -140 -250 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -100 -300 0 1 {name=l10 lab=ck}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -50 3 0 {name=MFT1P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 50 1 0 {name=MFT1N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 -30 0 0 {name=l11 lab=ck}
C {devices/lab_pin.sym} -360 30 0 0 {name=l12 lab=ckb}
C {devices/lab_pin.sym} -360 -90 1 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -360 90 3 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -50 0 0 {name=MFI1P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 50 0 0 {name=MFI1N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 -80 1 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -140 80 3 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} -100 -50 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -100 50 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 90 -50 3 0 {name=MFT3P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 90 50 1 0 {name=MFT3N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 90 -30 0 0 {name=l19 lab=ckb}
C {devices/lab_pin.sym} 90 30 0 0 {name=l20 lab=ck}
C {devices/lab_pin.sym} 90 -90 1 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 90 90 3 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -50 0 0 {name=MFI3P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 50 0 0 {name=MFI3N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -80 1 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 360 80 3 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 400 50 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -50 0 0 {name=MFI5P model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 50 0 0 {name=MFI5N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -80 1 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 660 80 3 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 700 50 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 60 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 780 90 3 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 200 3 0 {name=MFT2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 300 1 0 {name=MFT2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -250 220 0 0 {name=l32 lab=ckb}
C {devices/lab_pin.sym} -250 280 0 0 {name=l33 lab=ck}
C {devices/lab_pin.sym} -250 160 1 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} -250 340 3 0 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 200 0 1 {name=MFI2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 300 0 1 {name=MFI2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -60 170 1 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} -60 330 3 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} -100 200 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} -100 300 0 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 200 3 0 {name=MFT4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 300 1 0 {name=MFT4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 230 220 0 0 {name=l40 lab=ck}
C {devices/lab_pin.sym} 230 280 0 0 {name=l41 lab=ckb}
C {devices/lab_pin.sym} 230 160 1 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 230 340 3 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 1 {name=MFI4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 1 {name=MFI4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 170 1 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 440 330 3 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 400 200 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 400 300 0 0 {name=l47 lab=vss}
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
N -460 0 -390 0 {lab=d}
N -390 -70 -390 0 {lab=d}
N -390 0 -390 70 {lab=d}
N -360 -70 -360 -90 {lab=vdd}
N -360 70 -360 90 {lab=vss}
N -330 -70 -330 0 {lab=f_m1}
N -330 0 -330 70 {lab=f_m1}
N -330 0 -280 0 {lab=f_m1}
N -280 0 -200 0 {lab=f_m1}
N -280 0 -280 180 {lab=f_m1}
N -180 -50 -200 -50 {lab=f_m1}
N -200 -50 -200 0 {lab=f_m1}
N -200 0 -200 50 {lab=f_m1}
N -200 50 -180 50 {lab=f_m1}
N -140 -50 -100 -50 {lab=vdd}
N -140 50 -100 50 {lab=vss}
N -140 -20 -140 0 {lab=f_m2}
N -140 0 -140 20 {lab=f_m2}
N -140 0 0 0 {lab=f_m2}
N 0 0 60 0 {lab=f_m2}
N 0 0 0 200 {lab=f_m2}
N 60 -70 60 0 {lab=f_m2}
N 60 0 60 70 {lab=f_m2}
N 90 -70 90 -90 {lab=vdd}
N 90 70 90 90 {lab=vss}
N 120 -70 120 0 {lab=f_s1}
N 120 0 120 70 {lab=f_s1}
N 120 0 200 0 {lab=f_s1}
N 200 0 240 0 {lab=f_s1}
N 240 0 300 0 {lab=f_s1}
N 200 0 200 180 {lab=f_s1}
N 240 0 240 -140 {lab=f_s1}
N 320 -50 300 -50 {lab=f_s1}
N 300 -50 300 0 {lab=f_s1}
N 300 0 300 50 {lab=f_s1}
N 300 50 320 50 {lab=f_s1}
N 360 -50 400 -50 {lab=vdd}
N 360 50 400 50 {lab=vss}
N 360 -20 360 0 {lab=f_s2}
N 360 0 360 20 {lab=f_s2}
N 360 0 500 0 {lab=f_s2}
N 500 0 500 200 {lab=f_s2}
N 240 -140 600 -140 {lab=f_s1}
N 600 -140 600 -50 {lab=f_s1}
N 620 -50 600 -50 {lab=f_s1}
N 600 -50 600 0 {lab=f_s1}
N 600 0 600 50 {lab=f_s1}
N 600 50 620 50 {lab=f_s1}
N 660 -50 700 -50 {lab=vdd}
N 660 50 700 50 {lab=vss}
N 660 -20 660 0 {lab=q}
N 660 0 660 20 {lab=q}
N 660 0 780 0 {lab=q}
N 780 0 840 0 {lab=q}
N 780 0 780 30 {lab=q}
N -280 180 -280 250 {lab=f_m1}
N -280 250 -280 320 {lab=f_m1}
N -220 180 -220 250 {lab=f_m3}
N -220 250 -220 320 {lab=f_m3}
N -250 180 -250 160 {lab=vdd}
N -250 320 -250 340 {lab=vss}
N -60 230 -60 250 {lab=f_m3}
N -60 250 -60 270 {lab=f_m3}
N -60 250 -220 250 {lab=f_m3}
N -60 200 -100 200 {lab=vdd}
N -60 300 -100 300 {lab=vss}
N -20 200 0 200 {lab=f_m2}
N 0 200 0 250 {lab=f_m2}
N 0 250 0 300 {lab=f_m2}
N 0 300 -20 300 {lab=f_m2}
N 200 180 200 250 {lab=f_s1}
N 200 250 200 320 {lab=f_s1}
N 260 180 260 250 {lab=f_s3}
N 260 250 260 320 {lab=f_s3}
N 230 180 230 160 {lab=vdd}
N 230 320 230 340 {lab=vss}
N 440 230 440 250 {lab=f_s3}
N 440 250 440 270 {lab=f_s3}
N 440 250 260 250 {lab=f_s3}
N 440 200 400 200 {lab=vdd}
N 440 300 400 300 {lab=vss}
N 480 200 500 200 {lab=f_s2}
N 500 200 500 250 {lab=f_s2}
N 500 250 500 300 {lab=f_s2}
N 500 300 480 300 {lab=f_s2}
