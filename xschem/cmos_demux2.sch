v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {bit on the rising edge, moved to the falling edge beside the next bit} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MK1N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MK1P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MK2N model=sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=ck}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MK2P model=sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MAT1N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=a_m1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=ckb}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=d}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MAT1P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l21 lab=a_m1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l23 lab=d}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MAI1N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=a_m2}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=a_m1}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MAI1P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l29 lab=a_m2}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=a_m1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MAI2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=a_m3}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=a_m2}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MAI2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 230 0 0 {name=l37 lab=a_m3}
C {devices/lab_pin.sym} 220 200 0 0 {name=l38 lab=a_m2}
C {devices/lab_pin.sym} 260 170 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 260 200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MAT2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l41 lab=a_m1}
C {devices/lab_pin.sym} 460 200 0 0 {name=l42 lab=ck}
C {devices/lab_pin.sym} 500 230 0 0 {name=l43 lab=a_m3}
C {devices/lab_pin.sym} 500 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MAT2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l45 lab=a_m1}
C {devices/lab_pin.sym} 700 200 0 0 {name=l46 lab=ckb}
C {devices/lab_pin.sym} 740 170 0 0 {name=l47 lab=a_m3}
C {devices/lab_pin.sym} 740 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MAT3N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 0 {name=l49 lab=a_s1}
C {devices/lab_pin.sym} 940 200 0 0 {name=l50 lab=ck}
C {devices/lab_pin.sym} 980 230 0 0 {name=l51 lab=a_m2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MAT3P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l53 lab=a_s1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 lab=ckb}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l55 lab=a_m2}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MAI3N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l57 lab=a_s2}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l58 lab=a_s1}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MAI3P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l61 lab=a_s2}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l62 lab=a_s1}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MAI4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l65 lab=a_s3}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=a_s2}
C {devices/lab_pin.sym} 20 430 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=MAI4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 430 0 0 {name=l69 lab=a_s3}
C {devices/lab_pin.sym} 220 400 0 0 {name=l70 lab=a_s2}
C {devices/lab_pin.sym} 260 370 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 260 400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=MAT4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=l73 lab=a_s1}
C {devices/lab_pin.sym} 460 400 0 0 {name=l74 lab=ckb}
C {devices/lab_pin.sym} 500 430 0 0 {name=l75 lab=a_s3}
C {devices/lab_pin.sym} 500 400 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MAT4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 0 {name=l77 lab=a_s1}
C {devices/lab_pin.sym} 700 400 0 0 {name=l78 lab=ck}
C {devices/lab_pin.sym} 740 370 0 0 {name=l79 lab=a_s3}
C {devices/lab_pin.sym} 740 400 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MAI5N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 0 {name=l81 lab=ea}
C {devices/lab_pin.sym} 940 400 0 0 {name=l82 lab=a_s1}
C {devices/lab_pin.sym} 980 430 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 980 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MAI5P model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l85 lab=ea}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l86 lab=a_s1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=MBT1N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l89 lab=b_m1}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l90 lab=ck}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l91 lab=ea}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=MBT1P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l93 lab=b_m1}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l94 lab=ckb}
C {devices/lab_pin.sym} 1700 370 0 0 {name=l95 lab=ea}
C {devices/lab_pin.sym} 1700 400 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MBI1N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l97 lab=b_m2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=b_m1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=MBI1P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 630 0 0 {name=l101 lab=b_m2}
C {devices/lab_pin.sym} 220 600 0 0 {name=l102 lab=b_m1}
C {devices/lab_pin.sym} 260 570 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 260 600 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=MBI2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l105 lab=b_m3}
C {devices/lab_pin.sym} 460 600 0 0 {name=l106 lab=b_m2}
C {devices/lab_pin.sym} 500 630 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 500 600 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MBI2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 0 {name=l109 lab=b_m3}
C {devices/lab_pin.sym} 700 600 0 0 {name=l110 lab=b_m2}
C {devices/lab_pin.sym} 740 570 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 740 600 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MBT2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 0 {name=l113 lab=b_m1}
C {devices/lab_pin.sym} 940 600 0 0 {name=l114 lab=ckb}
C {devices/lab_pin.sym} 980 630 0 0 {name=l115 lab=b_m3}
C {devices/lab_pin.sym} 980 600 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MBT2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l117 lab=b_m1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l118 lab=ck}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l119 lab=b_m3}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=MBT3N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l121 lab=b_s1}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l122 lab=ckb}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l123 lab=b_m2}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MBT3P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l125 lab=b_s1}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l126 lab=ck}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l127 lab=b_m2}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MBI3N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l129 lab=b_s2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=b_s1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 800 0 0 {name=MBI3P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 830 0 0 {name=l133 lab=b_s2}
C {devices/lab_pin.sym} 220 800 0 0 {name=l134 lab=b_s1}
C {devices/lab_pin.sym} 260 770 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 260 800 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=MBI4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 0 {name=l137 lab=b_s3}
C {devices/lab_pin.sym} 460 800 0 0 {name=l138 lab=b_s2}
C {devices/lab_pin.sym} 500 830 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 500 800 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MBI4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 830 0 0 {name=l141 lab=b_s3}
C {devices/lab_pin.sym} 700 800 0 0 {name=l142 lab=b_s2}
C {devices/lab_pin.sym} 740 770 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 740 800 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MBT4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 0 {name=l145 lab=b_s1}
C {devices/lab_pin.sym} 940 800 0 0 {name=l146 lab=ck}
C {devices/lab_pin.sym} 980 830 0 0 {name=l147 lab=b_s3}
C {devices/lab_pin.sym} 980 800 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MBT4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l149 lab=b_s1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l150 lab=ckb}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l151 lab=b_s3}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=MBI5N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 770 0 0 {name=l153 lab=q0}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l154 lab=b_s1}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 800 0 0 {name=MBI5P model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l157 lab=q0}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l158 lab=b_s1}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1700 800 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MCT1N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l161 lab=c_m1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l162 lab=ck}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l163 lab=d}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1000 0 0 {name=MCT1P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1030 0 0 {name=l165 lab=c_m1}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l166 lab=ckb}
C {devices/lab_pin.sym} 260 970 0 0 {name=l167 lab=d}
C {devices/lab_pin.sym} 260 1000 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=MCI1N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 970 0 0 {name=l169 lab=c_m2}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l170 lab=c_m1}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MCI1P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 1030 0 0 {name=l173 lab=c_m2}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l174 lab=c_m1}
C {devices/lab_pin.sym} 740 970 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=MCI2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 0 {name=l177 lab=c_m3}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l178 lab=c_m2}
C {devices/lab_pin.sym} 980 1030 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MCI2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l181 lab=c_m3}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l182 lab=c_m2}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=MCT2N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 0 {name=l185 lab=c_m1}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l186 lab=ckb}
C {devices/lab_pin.sym} 1460 1030 0 0 {name=l187 lab=c_m3}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1000 0 0 {name=MCT2P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l189 lab=c_m1}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l190 lab=ck}
C {devices/lab_pin.sym} 1700 970 0 0 {name=l191 lab=c_m3}
C {devices/lab_pin.sym} 1700 1000 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MCT3N model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l193 lab=c_s1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l194 lab=ckb}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l195 lab=c_m2}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1200 0 0 {name=MCT3P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l197 lab=c_s1}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l198 lab=ck}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l199 lab=c_m2}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=MCI3N model=sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l201 lab=c_s2}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l202 lab=c_s1}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MCI3P model=sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l205 lab=c_s2}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l206 lab=c_s1}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MCI4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l209 lab=c_s3}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l210 lab=c_s2}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MCI4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l213 lab=c_s3}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l214 lab=c_s2}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=MCT4N model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l217 lab=c_s1}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l218 lab=ck}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l219 lab=c_s3}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=MCT4P model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l221 lab=c_s1}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l222 lab=ckb}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l223 lab=c_s3}
C {devices/lab_pin.sym} 1700 1200 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MCI5N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l225 lab=q1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l226 lab=c_s1}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1400 0 0 {name=MCI5P model=sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1430 0 0 {name=l229 lab=q1}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l230 lab=c_s1}
C {devices/lab_pin.sym} 260 1370 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 260 1400 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 480 1400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l233 lab=d}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 0 {name=l235 lab=q0}
C {devices/lab_pin.sym} 720 1430 0 0 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1400 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 1370 0 0 {name=l237 lab=q1}
C {devices/lab_pin.sym} 960 1430 0 0 {name=l238 lab=vss}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=q0}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=q1}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
