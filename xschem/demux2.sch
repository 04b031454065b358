v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=ckp}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=ckn}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=cp}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=cn}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=ap}
C {devices/opin.sym} -400 80 0 0 {name=p8 lab=an}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=bp}
C {devices/opin.sym} -400 160 0 0 {name=p10 lab=bn}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=vbn}
C {devices/iopin.sym} -400 240 0 0 {name=p12 lab=vcc}
C {devices/iopin.sym} -400 280 0 0 {name=p13 lab=vss}
T {FRONT LATCH ON THE 8 GHZ CLOCK} -40 -130 0 0 0.4 0.4 {}
T {1 mA front latch, open while the data latch holds} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qf1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=fn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=dp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=f_et}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Qf2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=fp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=dn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=f_et}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Qf3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=fn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=fp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=f_eh}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Qf4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=fp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=fn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=f_eh}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Qf5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=f_et}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=ckp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=f_tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Qf6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=f_eh}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=ckn}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=f_tail}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Qft model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=f_tail}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=f_te}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=Rft w=1e-06 l=5e-07 model=rppd body=vss b=0 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l29 lab=f_te}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=Rfp w=2e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l31 lab=f_top}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l32 lab=fp}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=Rfn w=2e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l33 lab=f_top}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l34 lab=fn}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=Rfc w=4e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l35 lab=vcc}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l36 lab=f_top}
C {sg13g2_pr/cap_cpara.sym} 3300 0 0 0 {name=Cfp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l37 lab=fp}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=Cfn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l39 lab=fn}
C {devices/lab_pin.sym} 0 330 0 0 {name=l40 lab=vss}
T {BRANCH A, FLIP-FLOP} -40 470 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Qam1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l41 lab=am_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=fp}
C {devices/lab_pin.sym} 20 630 0 0 {name=l43 lab=am_et}
C {devices/lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 600 0 0 {name=Qam2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l45 lab=am_p}
C {devices/lab_pin.sym} 280 600 0 0 {name=l46 lab=fn}
C {devices/lab_pin.sym} 320 630 0 0 {name=l47 lab=am_et}
C {devices/lab_pin.sym} 320 600 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=Qam3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 570 0 0 {name=l49 lab=am_n}
C {devices/lab_pin.sym} 580 600 0 0 {name=l50 lab=am_p}
C {devices/lab_pin.sym} 620 630 0 0 {name=l51 lab=am_eh}
C {devices/lab_pin.sym} 620 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 600 0 0 {name=Qam4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 570 0 0 {name=l53 lab=am_p}
C {devices/lab_pin.sym} 880 600 0 0 {name=l54 lab=am_n}
C {devices/lab_pin.sym} 920 630 0 0 {name=l55 lab=am_eh}
C {devices/lab_pin.sym} 920 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Qam5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l57 lab=am_et}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 lab=cn}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l59 lab=am_tail}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=Qam6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l61 lab=am_eh}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l62 lab=cp}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l63 lab=am_tail}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=Qamt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l65 lab=am_tail}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l67 lab=am_te}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=Ramt w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l69 lab=am_te}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l70 lab=vss}
T {400 ohm, 200 mV a side at 0.5 mA; the common resistor puts the CM at vcc - 0.2 V} 2440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=Ramp w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l71 lab=am_top}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l72 lab=am_p}
C {sg13g2_pr/rppd.sym} 2700 600 0 0 {name=Ramn w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l73 lab=am_top}
C {devices/lab_pin.sym} 2700 630 0 0 {name=l74 lab=am_n}
C {sg13g2_pr/rppd.sym} 3000 600 0 0 {name=Ramc w=2e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l75 lab=vcc}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l76 lab=am_top}
C {sg13g2_pr/cap_cpara.sym} 3300 600 0 0 {name=Camp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3300 570 0 0 {name=l77 lab=am_p}
C {devices/lab_pin.sym} 3300 630 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=Camn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l79 lab=am_n}
C {devices/lab_pin.sym} 0 930 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 900 0 0 {name=Qas1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 870 0 0 {name=l81 lab=an}
C {devices/lab_pin.sym} 280 900 0 0 {name=l82 lab=am_p}
C {devices/lab_pin.sym} 320 930 0 0 {name=l83 lab=as_et}
C {devices/lab_pin.sym} 320 900 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 900 0 0 {name=Qas2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 870 0 0 {name=l85 lab=ap}
C {devices/lab_pin.sym} 580 900 0 0 {name=l86 lab=am_n}
C {devices/lab_pin.sym} 620 930 0 0 {name=l87 lab=as_et}
C {devices/lab_pin.sym} 620 900 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 900 0 0 {name=Qas3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 870 0 0 {name=l89 lab=an}
C {devices/lab_pin.sym} 880 900 0 0 {name=l90 lab=ap}
C {devices/lab_pin.sym} 920 930 0 0 {name=l91 lab=as_eh}
C {devices/lab_pin.sym} 920 900 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=Qas4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l93 lab=ap}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l94 lab=an}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l95 lab=as_eh}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 900 0 0 {name=Qas5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l97 lab=as_et}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l98 lab=cp}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l99 lab=as_tail}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 900 0 0 {name=Qas6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l101 lab=as_eh}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l102 lab=cn}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l103 lab=as_tail}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 900 0 0 {name=Qast model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l105 lab=as_tail}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l106 lab=vbn}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l107 lab=as_te}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 900 0 0 {name=Rast w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l109 lab=as_te}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l110 lab=vss}
C {sg13g2_pr/rppd.sym} 2700 900 0 0 {name=Rasp w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 870 0 0 {name=l111 lab=as_top}
C {devices/lab_pin.sym} 2700 930 0 0 {name=l112 lab=ap}
C {sg13g2_pr/rppd.sym} 3000 900 0 0 {name=Rasn w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 870 0 0 {name=l113 lab=as_top}
C {devices/lab_pin.sym} 3000 930 0 0 {name=l114 lab=an}
C {sg13g2_pr/rppd.sym} 3300 900 0 0 {name=Rasc w=2e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 870 0 0 {name=l115 lab=vcc}
C {devices/lab_pin.sym} 3300 930 0 0 {name=l116 lab=as_top}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=Casp model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l117 lab=ap}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=Casn model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l119 lab=an}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l120 lab=vss}
T {BRANCH B, LATCH AND FLIP-FLOP} -40 1370 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=Qbh1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l121 lab=bh_n}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 lab=fp}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l123 lab=bh_et}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1500 0 0 {name=Qbh2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l125 lab=bh_p}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l126 lab=fn}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l127 lab=bh_et}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=Qbh3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l129 lab=bh_n}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l130 lab=bh_p}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l131 lab=bh_eh}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1500 0 0 {name=Qbh4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l133 lab=bh_p}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l134 lab=bh_n}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l135 lab=bh_eh}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1500 0 0 {name=Qbh5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l137 lab=bh_et}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l138 lab=cp}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l139 lab=bh_tail}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1500 0 0 {name=Qbh6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l141 lab=bh_eh}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l142 lab=cn}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l143 lab=bh_tail}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 1500 0 0 {name=Qbht model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l145 lab=bh_tail}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l146 lab=vbn}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l147 lab=bh_te}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l148 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 1500 0 0 {name=Rbht w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1470 0 0 {name=l149 lab=bh_te}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l150 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 1500 0 0 {name=Rbhp w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1470 0 0 {name=l151 lab=bh_top}
C {devices/lab_pin.sym} 2400 1530 0 0 {name=l152 lab=bh_p}
C {sg13g2_pr/rppd.sym} 2700 1500 0 0 {name=Rbhn w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1470 0 0 {name=l153 lab=bh_top}
C {devices/lab_pin.sym} 2700 1530 0 0 {name=l154 lab=bh_n}
C {sg13g2_pr/rppd.sym} 3000 1500 0 0 {name=Rbhc w=2e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1470 0 0 {name=l155 lab=vcc}
C {devices/lab_pin.sym} 3000 1530 0 0 {name=l156 lab=bh_top}
C {sg13g2_pr/cap_cpara.sym} 3300 1500 0 0 {name=Cbhp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3300 1470 0 0 {name=l157 lab=bh_p}
C {devices/lab_pin.sym} 3300 1530 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=Cbhn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l159 lab=bh_n}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l160 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1800 0 0 {name=Qbm1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l161 lab=bm_n}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l162 lab=bh_p}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l163 lab=bm_et}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l164 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1800 0 0 {name=Qbm2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l165 lab=bm_p}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l166 lab=bh_n}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l167 lab=bm_et}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l168 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1800 0 0 {name=Qbm3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l169 lab=bm_n}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l170 lab=bm_p}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l171 lab=bm_eh}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l172 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1800 0 0 {name=Qbm4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l173 lab=bm_p}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l174 lab=bm_n}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l175 lab=bm_eh}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l176 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1800 0 0 {name=Qbm5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l177 lab=bm_et}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l178 lab=cn}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l179 lab=bm_tail}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l180 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 1800 0 0 {name=Qbm6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l181 lab=bm_eh}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l182 lab=cp}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l183 lab=bm_tail}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l184 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 1800 0 0 {name=Qbmt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 1770 0 0 {name=l185 lab=bm_tail}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l186 lab=vbn}
C {devices/lab_pin.sym} 2120 1830 0 0 {name=l187 lab=bm_te}
C {devices/lab_pin.sym} 2120 1800 0 0 {name=l188 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 1800 0 0 {name=Rbmt w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1770 0 0 {name=l189 lab=bm_te}
C {devices/lab_pin.sym} 2400 1830 0 0 {name=l190 lab=vss}
C {sg13g2_pr/rppd.sym} 2700 1800 0 0 {name=Rbmp w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1770 0 0 {name=l191 lab=bm_top}
C {devices/lab_pin.sym} 2700 1830 0 0 {name=l192 lab=bm_p}
C {sg13g2_pr/rppd.sym} 3000 1800 0 0 {name=Rbmn w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1770 0 0 {name=l193 lab=bm_top}
C {devices/lab_pin.sym} 3000 1830 0 0 {name=l194 lab=bm_n}
C {sg13g2_pr/rppd.sym} 3300 1800 0 0 {name=Rbmc w=2e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 1770 0 0 {name=l195 lab=vcc}
C {devices/lab_pin.sym} 3300 1830 0 0 {name=l196 lab=bm_top}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=Cbmp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l197 lab=bm_p}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2100 0 0 {name=Cbmn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 300 2070 0 0 {name=l199 lab=bm_n}
C {devices/lab_pin.sym} 300 2130 0 0 {name=l200 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 2100 0 0 {name=Qbs1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l201 lab=bn}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l202 lab=bm_p}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l203 lab=bs_et}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l204 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 2100 0 0 {name=Qbs2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 2070 0 0 {name=l205 lab=bp}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l206 lab=bm_n}
C {devices/lab_pin.sym} 920 2130 0 0 {name=l207 lab=bs_et}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l208 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 2100 0 0 {name=Qbs3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l209 lab=bn}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l210 lab=bp}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l211 lab=bs_eh}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l212 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 2100 0 0 {name=Qbs4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=l213 lab=bp}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l214 lab=bn}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=l215 lab=bs_eh}
C {devices/lab_pin.sym} 1520 2100 0 0 {name=l216 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 2100 0 0 {name=Qbs5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l217 lab=bs_et}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l218 lab=cp}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l219 lab=bs_tail}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l220 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 2100 0 0 {name=Qbs6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 2070 0 0 {name=l221 lab=bs_eh}
C {devices/lab_pin.sym} 2080 2100 0 0 {name=l222 lab=cn}
C {devices/lab_pin.sym} 2120 2130 0 0 {name=l223 lab=bs_tail}
C {devices/lab_pin.sym} 2120 2100 0 0 {name=l224 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 2100 0 0 {name=Qbst model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 2070 0 0 {name=l225 lab=bs_tail}
C {devices/lab_pin.sym} 2380 2100 0 0 {name=l226 lab=vbn}
C {devices/lab_pin.sym} 2420 2130 0 0 {name=l227 lab=bs_te}
C {devices/lab_pin.sym} 2420 2100 0 0 {name=l228 lab=vss}
C {sg13g2_pr/rppd.sym} 2700 2100 0 0 {name=Rbst w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 2070 0 0 {name=l229 lab=bs_te}
C {devices/lab_pin.sym} 2700 2130 0 0 {name=l230 lab=vss}
C {sg13g2_pr/rppd.sym} 3000 2100 0 0 {name=Rbsp w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 2070 0 0 {name=l231 lab=bs_top}
C {devices/lab_pin.sym} 3000 2130 0 0 {name=l232 lab=bp}
C {sg13g2_pr/rppd.sym} 3300 2100 0 0 {name=Rbsn w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 2070 0 0 {name=l233 lab=bs_top}
C {devices/lab_pin.sym} 3300 2130 0 0 {name=l234 lab=bn}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=Rbsc w=2e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l235 lab=vcc}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l236 lab=bs_top}
C {sg13g2_pr/cap_cpara.sym} 300 2400 0 0 {name=Cbsp model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l237 lab=bp}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=Cbsn model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l239 lab=bn}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l240 lab=vss}
