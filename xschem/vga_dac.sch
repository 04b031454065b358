v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=kb0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=k0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M2 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=kb0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=k0}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M3 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 0 {name=l9 lab=kb1}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=k1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M4 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=kb1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=k1}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M5 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 0 {name=l17 lab=kb2}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=k2}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M6 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=kb2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=k2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M7 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l25 lab=kb3}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=k3}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M8 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=kb3}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=k3}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M9 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=kb4}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=k4}
C {devices/lab_pin.sym} 20 170 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=M10 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 0 {name=l37 lab=kb4}
C {devices/lab_pin.sym} 220 200 0 0 {name=l38 lab=k4}
C {devices/lab_pin.sym} 260 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 260 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=M11 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 230 0 0 {name=l41 lab=kb5}
C {devices/lab_pin.sym} 460 200 0 0 {name=l42 lab=k5}
C {devices/lab_pin.sym} 500 170 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M12 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l45 lab=kb5}
C {devices/lab_pin.sym} 700 200 0 0 {name=l46 lab=k5}
C {devices/lab_pin.sym} 740 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 740 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M13 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 0 {name=l49 lab=attb}
C {devices/lab_pin.sym} 940 200 0 0 {name=l50 lab=att}
C {devices/lab_pin.sym} 980 170 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M14 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l53 lab=attb}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 lab=att}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=M15 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=50 spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l57 lab=ni}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l58 lab=vgn}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l60 lab=vss}
T {0.5 mA input tail, steered by att} 1470 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=M16 model=sg13_lv_nmos w=20e-6 l=0.13e-6 ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l61 lab=tpad}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l62 lab=attb}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l63 lab=ni}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M17 model=sg13_lv_nmos w=20e-6 l=0.13e-6 ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l65 lab=ttap}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=att}
C {devices/lab_pin.sym} 20 430 0 0 {name=l67 lab=ni}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=M18 model=sg13_lv_nmos w=1e-6 l=5e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 0 {name=l69 lab=tpad}
C {devices/lab_pin.sym} 220 400 0 0 {name=l70 lab=vgn}
C {devices/lab_pin.sym} 260 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 260 400 0 0 {name=l72 lab=vss}
T {2 uA keeps the idle pair tail under 1.32 V} 270 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=M19 model=sg13_lv_nmos w=1e-6 l=5e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=l73 lab=ttap}
C {devices/lab_pin.sym} 460 400 0 0 {name=l74 lab=vgn}
C {devices/lab_pin.sym} 500 430 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 500 400 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=M20 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=3 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 0 {name=l77 lab=n0}
C {devices/lab_pin.sym} 700 400 0 0 {name=l78 lab=vgn}
C {devices/lab_pin.sym} 740 430 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 740 400 0 0 {name=l80 lab=vss}
T {Iu is 30 uA} 750 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M21 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 0 {name=l81 lab=ta}
C {devices/lab_pin.sym} 940 400 0 0 {name=l82 lab=k0}
C {devices/lab_pin.sym} 980 430 0 0 {name=l83 lab=n0}
C {devices/lab_pin.sym} 980 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M22 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l85 lab=tb}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l86 lab=kb0}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l87 lab=n0}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=M23 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=6 spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l89 lab=n1}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l90 lab=vgn}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=M24 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 0 {name=l93 lab=ta}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l94 lab=k1}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l95 lab=n1}
C {devices/lab_pin.sym} 1700 400 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M25 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l97 lab=tb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=kb1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l99 lab=n1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=M26 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=12 spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 0 {name=l101 lab=n2}
C {devices/lab_pin.sym} 220 600 0 0 {name=l102 lab=vgn}
C {devices/lab_pin.sym} 260 630 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 260 600 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=M27 model=sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l105 lab=ta}
C {devices/lab_pin.sym} 460 600 0 0 {name=l106 lab=k2}
C {devices/lab_pin.sym} 500 630 0 0 {name=l107 lab=n2}
C {devices/lab_pin.sym} 500 600 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=M28 model=sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l109 lab=tb}
C {devices/lab_pin.sym} 700 600 0 0 {name=l110 lab=kb2}
C {devices/lab_pin.sym} 740 630 0 0 {name=l111 lab=n2}
C {devices/lab_pin.sym} 740 600 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=M29 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=24 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 0 {name=l113 lab=n3}
C {devices/lab_pin.sym} 940 600 0 0 {name=l114 lab=vgn}
C {devices/lab_pin.sym} 980 630 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 980 600 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M30 model=sg13_lv_nmos w=8e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l117 lab=ta}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l118 lab=k3}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l119 lab=n3}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=M31 model=sg13_lv_nmos w=8e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l121 lab=tb}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l122 lab=kb3}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l123 lab=n3}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=M32 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=48 spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l125 lab=n4}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l126 lab=vgn}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M33 model=sg13_lv_nmos w=16e-6 l=0.13e-6 ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l129 lab=ta}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=k4}
C {devices/lab_pin.sym} 20 830 0 0 {name=l131 lab=n4}
C {devices/lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 800 0 0 {name=M34 model=sg13_lv_nmos w=16e-6 l=0.13e-6 ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 770 0 0 {name=l133 lab=tb}
C {devices/lab_pin.sym} 220 800 0 0 {name=l134 lab=kb4}
C {devices/lab_pin.sym} 260 830 0 0 {name=l135 lab=n4}
C {devices/lab_pin.sym} 260 800 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=M35 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=96 spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 0 {name=l137 lab=n5}
C {devices/lab_pin.sym} 460 800 0 0 {name=l138 lab=vgn}
C {devices/lab_pin.sym} 500 830 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 500 800 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=M36 model=sg13_lv_nmos w=32e-6 l=0.13e-6 ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 0 {name=l141 lab=ta}
C {devices/lab_pin.sym} 700 800 0 0 {name=l142 lab=k5}
C {devices/lab_pin.sym} 740 830 0 0 {name=l143 lab=n5}
C {devices/lab_pin.sym} 740 800 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=M37 model=sg13_lv_nmos w=32e-6 l=0.13e-6 ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 0 {name=l145 lab=tb}
C {devices/lab_pin.sym} 940 800 0 0 {name=l146 lab=kb5}
C {devices/lab_pin.sym} 980 830 0 0 {name=l147 lab=n5}
C {devices/lab_pin.sym} 980 800 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M38 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=258 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l149 lab=nx}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l150 lab=vgn}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l152 lab=vss}
T {Ix = 86 Iu, keeps ia - ib positive} 1230 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=M39 model=sg13_lv_nmos w=86e-6 l=0.13e-6 ng=10 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 770 0 0 {name=l153 lab=ta}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l155 lab=nx}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l156 lab=vss}
T {matches the code switches' drop} 1470 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=M40 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l157 lab=tb}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l158 lab=vgn}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1700 800 0 0 {name=l160 lab=vss}
T {keeps tb defined at code 63} 1710 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l161 lab=ta}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 1000 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 240 970 0 0 {name=l163 lab=tb}
C {devices/lab_pin.sym} 240 1030 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1000 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 480 970 0 0 {name=l165 lab=tpad}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1000 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l167 lab=ttap}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l168 lab=vss}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=k0}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=k1}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=k2}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=k3}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=k4}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=k5}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=att}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=ta}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=tb}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=tpad}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=ttap}
C {devices/ipin.sym} -400 -160 0 0 {name=p12 lab=vgn}
C {devices/iopin.sym} -400 -120 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p14 lab=vss}
