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
T {SLAVE} 180 -200 0 0 0.4 0.4 {}
T {OUTPUTS} 800 -400 0 0 0.4 0.4 {}
T {data from the qn inverter, not from the slave node:
the 0.15u slave keeper loses to the master through the
input gate and the divider skips a toggle} -760 -40 0 0 0.2 0.2 {}
T {rstn low drives f_m2 and f_s3 high, so q is held low} 780 440 0 0 0.2 0.2 {}
T {0.15u feedback NMOS, 0.3u PMOS: the input
gate overrides it at every corner, and the PMOS
drains a clock kick on f_m1 back to vdd} -140 480 0 0 0.2 0.2 {}
T {MFT1P 0.5u: less channel
charge on f_m1 when
ck rises} -30 110 0 0 0.2 0.2 {}
T {NMOS cap on f_m1, inverted
while f_m1 is high, when the
clock kicks push it over vdd} -470 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 160 0 1 {name=MC1 model=sg13_lv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 190 3 0 {name=l64 lab=vss}
C {devices/ipin.sym} -460 -300 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -460 -570 0 0 {name=p2 lab=rstn}
C {devices/opin.sym} 1040 -250 0 0 {name=p3 lab=q}
C {devices/opin.sym} 1040 0 0 0 {name=p4 lab=qn}
C {devices/iopin.sym} -460 -540 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -460 -510 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -350 0 0 {name=MK1P model=sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -250 0 0 {name=MK1N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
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
C {devices/lab_pin.sym} -440 0 0 0 {name=l11 lab=qn}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -50 3 0 {name=MFT1P model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 50 1 0 {name=MFT1N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 -30 0 0 {name=l12 lab=ck}
C {devices/lab_pin.sym} -360 30 0 0 {name=l13 lab=ckb}
C {devices/lab_pin.sym} -360 -90 1 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -360 90 3 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -60 0 0 {name=MFG1PA model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -60 0 0 {name=MFG1PB model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 60 0 0 {name=MFG1NA model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 150 0 0 {name=MFG1NB model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 -90 1 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 40 -90 1 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -100 -60 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l20 lab=rstn}
C {devices/lab_pin.sym} -180 150 0 0 {name=l21 lab=rstn}
C {devices/lab_pin.sym} -100 60 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -100 150 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -140 180 3 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 -50 3 0 {name=MFT3P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 50 1 0 {name=MFT3N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 230 -30 0 0 {name=l25 lab=ckb}
C {devices/lab_pin.sym} 230 30 0 0 {name=l26 lab=ck}
C {devices/lab_pin.sym} 230 -90 1 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 230 90 3 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -50 0 0 {name=MFI3P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 50 0 0 {name=MFI3N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -80 1 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 500 80 3 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 540 -50 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 540 50 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -50 0 0 {name=MFI6P model=sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 50 0 0 {name=MFI6N model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -80 1 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 900 80 3 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 940 -50 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 940 50 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 60 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1000 90 3 0 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 0 {name=MFI5P model=sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -200 0 0 {name=MFI5N model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 1 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 900 -170 3 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 940 -300 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l41 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -190 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -160 3 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 300 3 0 {name=MFT2P model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 400 1 0 {name=MFT2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -250 320 0 0 {name=l43 lab=ckb}
C {devices/lab_pin.sym} -250 380 0 0 {name=l44 lab=ck}
C {devices/lab_pin.sym} -250 260 1 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -250 440 3 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 1 {name=MFI2P model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 1 {name=MFI2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 270 1 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 80 430 3 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 40 300 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 40 400 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 300 3 0 {name=MFT4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 400 1 0 {name=MFT4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 370 320 0 0 {name=l51 lab=ck}
C {devices/lab_pin.sym} 370 380 0 0 {name=l52 lab=ckb}
C {devices/lab_pin.sym} 370 260 1 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 370 440 3 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 290 0 1 {name=MFG2PA model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 290 0 1 {name=MFG2PB model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 410 0 1 {name=MFG2NA model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 1 {name=MFG2NB model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 260 1 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 500 260 1 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 640 290 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 460 290 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 540 290 0 1 {name=l59 lab=rstn}
C {devices/lab_pin.sym} 720 500 0 1 {name=l60 lab=rstn}
C {devices/lab_pin.sym} 640 410 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 640 500 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 680 530 3 0 {name=l63 lab=vss}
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
N -440 0 -390 0 {lab=qn}
N -390 -70 -390 0 {lab=qn}
N -390 0 -390 70 {lab=qn}
N -360 -70 -360 -90 {lab=vdd}
N -360 70 -360 90 {lab=vss}
N -330 -70 -330 0 {lab=f_m1}
N -330 0 -330 70 {lab=f_m1}
N -330 0 -280 0 {lab=f_m1}
N -280 0 -200 0 {lab=f_m1}
N -280 0 -280 160 {lab=f_m1}
N -280 160 -280 280 {lab=f_m1}
N -360 160 -280 160 {lab=f_m1}
N -400 130 -400 160 {lab=vss}
N -400 160 -400 190 {lab=vss}
N -180 -60 -200 -60 {lab=f_m1}
N -200 -60 -200 0 {lab=f_m1}
N -200 0 -200 60 {lab=f_m1}
N -200 60 -180 60 {lab=f_m1}
N -140 -60 -100 -60 {lab=vdd}
N 40 -60 80 -60 {lab=vdd}
N -140 60 -100 60 {lab=vss}
N -140 150 -100 150 {lab=vss}
N -140 -30 -140 0 {lab=f_m2}
N -140 0 -140 30 {lab=f_m2}
N -140 0 40 0 {lab=f_m2}
N 40 -30 40 0 {lab=f_m2}
N 40 0 140 0 {lab=f_m2}
N 140 0 200 0 {lab=f_m2}
N 140 0 140 290 {lab=f_m2}
N -140 90 -140 120 {lab=fg1_s}
N 200 -70 200 0 {lab=f_m2}
N 200 0 200 70 {lab=f_m2}
N 230 -70 230 -90 {lab=vdd}
N 230 70 230 90 {lab=vss}
N 260 -70 260 0 {lab=f_s1}
N 260 0 260 70 {lab=f_s1}
N 260 0 340 0 {lab=f_s1}
N 340 0 380 0 {lab=f_s1}
N 380 0 440 0 {lab=f_s1}
N 340 0 340 280 {lab=f_s1}
N 380 0 380 -250 {lab=f_s1}
N 460 -50 440 -50 {lab=f_s1}
N 440 -50 440 0 {lab=f_s1}
N 440 0 440 50 {lab=f_s1}
N 440 50 460 50 {lab=f_s1}
N 500 -50 540 -50 {lab=vdd}
N 500 50 540 50 {lab=vss}
N 500 -20 500 0 {lab=f_s2}
N 500 0 500 20 {lab=f_s2}
N 500 0 740 0 {lab=f_s2}
N 740 0 840 0 {lab=f_s2}
N 740 0 740 290 {lab=f_s2}
N 860 -50 840 -50 {lab=f_s2}
N 840 -50 840 0 {lab=f_s2}
N 840 0 840 50 {lab=f_s2}
N 840 50 860 50 {lab=f_s2}
N 900 -50 940 -50 {lab=vdd}
N 900 50 940 50 {lab=vss}
N 900 -20 900 0 {lab=qn}
N 900 0 900 20 {lab=qn}
N 900 0 1000 0 {lab=qn}
N 1000 0 1040 0 {lab=qn}
N 1000 0 1000 30 {lab=qn}
N 380 -250 840 -250 {lab=f_s1}
N 860 -300 840 -300 {lab=f_s1}
N 840 -300 840 -250 {lab=f_s1}
N 840 -250 840 -200 {lab=f_s1}
N 840 -200 860 -200 {lab=f_s1}
N 900 -300 940 -300 {lab=vdd}
N 900 -200 940 -200 {lab=vss}
N 900 -270 900 -250 {lab=q}
N 900 -250 900 -230 {lab=q}
N 900 -250 1000 -250 {lab=q}
N 1000 -250 1040 -250 {lab=q}
N 1000 -250 1000 -220 {lab=q}
N -280 280 -280 350 {lab=f_m1}
N -280 350 -280 420 {lab=f_m1}
N -220 280 -220 350 {lab=f_m3}
N -220 350 -220 420 {lab=f_m3}
N -250 280 -250 260 {lab=vdd}
N -250 420 -250 440 {lab=vss}
N 80 330 80 350 {lab=f_m3}
N 80 350 80 370 {lab=f_m3}
N 80 350 -220 350 {lab=f_m3}
N 80 300 40 300 {lab=vdd}
N 80 400 40 400 {lab=vss}
N 120 300 140 300 {lab=f_m2}
N 140 290 140 300 {lab=f_m2}
N 140 300 140 350 {lab=f_m2}
N 140 350 140 400 {lab=f_m2}
N 140 400 120 400 {lab=f_m2}
N 340 280 340 350 {lab=f_s1}
N 340 350 340 420 {lab=f_s1}
N 400 280 400 350 {lab=f_s3}
N 400 350 400 420 {lab=f_s3}
N 370 280 370 260 {lab=vdd}
N 370 420 370 440 {lab=vss}
N 680 320 680 350 {lab=f_s3}
N 680 350 680 380 {lab=f_s3}
N 680 350 500 350 {lab=f_s3}
N 500 320 500 350 {lab=f_s3}
N 500 350 400 350 {lab=f_s3}
N 680 290 640 290 {lab=vdd}
N 500 290 460 290 {lab=vdd}
N 680 410 640 410 {lab=vss}
N 680 500 640 500 {lab=vss}
N 680 440 680 470 {lab=fg2_s}
N 720 290 740 290 {lab=f_s2}
N 740 290 740 350 {lab=f_s2}
N 740 350 740 410 {lab=f_s2}
N 740 410 720 410 {lab=f_s2}
