v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MK1N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MK1P model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MK2N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=ck}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MK2P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MFT1N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=f_m1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=ckb}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=d}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MFT1P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l21 lab=f_m1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l23 lab=d}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MFI1N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=f_m2}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=f_m1}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MFI1P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l29 lab=f_m2}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=f_m1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MFI2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=f_m3}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=f_m2}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MFI2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 230 0 0 {name=l37 lab=f_m3}
C {devices/lab_pin.sym} 220 200 0 0 {name=l38 lab=f_m2}
C {devices/lab_pin.sym} 260 170 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 260 200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MFT2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l41 lab=f_m1}
C {devices/lab_pin.sym} 460 200 0 0 {name=l42 lab=ck}
C {devices/lab_pin.sym} 500 230 0 0 {name=l43 lab=f_m3}
C {devices/lab_pin.sym} 500 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MFT2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l45 lab=f_m1}
C {devices/lab_pin.sym} 700 200 0 0 {name=l46 lab=ckb}
C {devices/lab_pin.sym} 740 170 0 0 {name=l47 lab=f_m3}
C {devices/lab_pin.sym} 740 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MFT3N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 0 {name=l49 lab=f_s1}
C {devices/lab_pin.sym} 940 200 0 0 {name=l50 lab=ck}
C {devices/lab_pin.sym} 980 230 0 0 {name=l51 lab=f_m2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MFT3P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l53 lab=f_s1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 lab=ckb}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l55 lab=f_m2}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MFI3N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l57 lab=f_s2}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l58 lab=f_s1}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MFI3P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l61 lab=f_s2}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l62 lab=f_s1}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MFI4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l65 lab=f_s3}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=f_s2}
C {devices/lab_pin.sym} 20 430 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=MFI4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 430 0 0 {name=l69 lab=f_s3}
C {devices/lab_pin.sym} 220 400 0 0 {name=l70 lab=f_s2}
C {devices/lab_pin.sym} 260 370 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 260 400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=MFT4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=l73 lab=f_s1}
C {devices/lab_pin.sym} 460 400 0 0 {name=l74 lab=ckb}
C {devices/lab_pin.sym} 500 430 0 0 {name=l75 lab=f_s3}
C {devices/lab_pin.sym} 500 400 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MFT4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 0 {name=l77 lab=f_s1}
C {devices/lab_pin.sym} 700 400 0 0 {name=l78 lab=ck}
C {devices/lab_pin.sym} 740 370 0 0 {name=l79 lab=f_s3}
C {devices/lab_pin.sym} 740 400 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MFI5N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 940 400 0 0 {name=l82 lab=f_s1}
C {devices/lab_pin.sym} 980 430 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 980 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MFI5P model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l86 lab=f_s1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1440 400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l90 lab=vss}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vss}
