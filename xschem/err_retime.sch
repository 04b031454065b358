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
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=mp}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=mn}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=fp}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=fn}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=qp}
C {devices/opin.sym} -400 160 0 0 {name=p10 lab=qn}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=vbn}
C {devices/iopin.sym} -400 240 0 0 {name=p12 lab=vcc}
C {devices/iopin.sym} -400 280 0 0 {name=p13 lab=vss}
T {SLAVE LATCH} -40 -130 0 0 0.4 0.4 {}
T {slave on the 8 GHz clock} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qsl1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=sl_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=dp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=sl_et}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Qsl2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=sl_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=dn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=sl_et}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Qsl3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=sl_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=sl_p}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=sl_eh}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Qsl4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=sl_p}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=sl_n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=sl_eh}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Qsl5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=sl_et}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=ckp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=sl_tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Qsl6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=sl_eh}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=ckn}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=sl_tail}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Qslt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=sl_tail}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=sl_te}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=Rslt w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l29 lab=sl_te}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=Rslp w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l31 lab=sl_top}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l32 lab=sl_p}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=Rsln w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l33 lab=sl_top}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l34 lab=sl_n}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=Rslc w=2e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l35 lab=vcc}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l36 lab=sl_top}
C {sg13g2_pr/cap_cpara.sym} 3300 0 0 0 {name=Cslp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l37 lab=sl_p}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=Csln model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l39 lab=sl_n}
C {devices/lab_pin.sym} 0 330 0 0 {name=l40 lab=vss}
T {MIDDLE LATCH} -40 470 0 0 0.4 0.4 {}
T {moves the sample off the 2 GHz edges} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Qmd1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l41 lab=md_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=sl_p}
C {devices/lab_pin.sym} 20 630 0 0 {name=l43 lab=md_et}
C {devices/lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 600 0 0 {name=Qmd2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l45 lab=md_p}
C {devices/lab_pin.sym} 280 600 0 0 {name=l46 lab=sl_n}
C {devices/lab_pin.sym} 320 630 0 0 {name=l47 lab=md_et}
C {devices/lab_pin.sym} 320 600 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=Qmd3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 570 0 0 {name=l49 lab=md_n}
C {devices/lab_pin.sym} 580 600 0 0 {name=l50 lab=md_p}
C {devices/lab_pin.sym} 620 630 0 0 {name=l51 lab=md_eh}
C {devices/lab_pin.sym} 620 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 600 0 0 {name=Qmd4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 570 0 0 {name=l53 lab=md_p}
C {devices/lab_pin.sym} 880 600 0 0 {name=l54 lab=md_n}
C {devices/lab_pin.sym} 920 630 0 0 {name=l55 lab=md_eh}
C {devices/lab_pin.sym} 920 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Qmd5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l57 lab=md_et}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 lab=mp}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l59 lab=md_tail}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=Qmd6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l61 lab=md_eh}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l62 lab=mn}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l63 lab=md_tail}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=Qmdt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l65 lab=md_tail}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l67 lab=md_te}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=Rmdt w=1e-06 l=1.2e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l69 lab=md_te}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l70 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=Rmdp w=1e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l71 lab=md_top}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l72 lab=md_p}
C {sg13g2_pr/rppd.sym} 2700 600 0 0 {name=Rmdn w=1e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l73 lab=md_top}
C {devices/lab_pin.sym} 2700 630 0 0 {name=l74 lab=md_n}
C {sg13g2_pr/rppd.sym} 3000 600 0 0 {name=Rmdc w=2e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l75 lab=vcc}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l76 lab=md_top}
C {sg13g2_pr/cap_cpara.sym} 3300 600 0 0 {name=Cmdp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3300 570 0 0 {name=l77 lab=md_p}
C {devices/lab_pin.sym} 3300 630 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=Cmdn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l79 lab=md_n}
C {devices/lab_pin.sym} 0 930 0 0 {name=l80 lab=vss}
T {FLIP-FLOP ON THE 2 GHZ CLOCK} -40 1070 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Qfm1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l81 lab=fm_n}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l82 lab=md_p}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l83 lab=fm_et}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1200 0 0 {name=Qfm2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l85 lab=fm_p}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l86 lab=md_n}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l87 lab=fm_et}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=Qfm3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l89 lab=fm_n}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l90 lab=fm_p}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l91 lab=fm_eh}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1200 0 0 {name=Qfm4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l93 lab=fm_p}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l94 lab=fm_n}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l95 lab=fm_eh}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=Qfm5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l97 lab=fm_et}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l98 lab=fn}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l99 lab=fm_tail}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1200 0 0 {name=Qfm6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l101 lab=fm_eh}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l102 lab=fp}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l103 lab=fm_tail}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 1200 0 0 {name=Qfmt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l105 lab=fm_tail}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l106 lab=vbn}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l107 lab=fm_te}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 1200 0 0 {name=Rfmt w=1e-06 l=1.2e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l109 lab=fm_te}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l110 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=Rfmp w=1e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l111 lab=fm_top}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l112 lab=fm_p}
C {sg13g2_pr/rppd.sym} 2700 1200 0 0 {name=Rfmn w=1e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1170 0 0 {name=l113 lab=fm_top}
C {devices/lab_pin.sym} 2700 1230 0 0 {name=l114 lab=fm_n}
C {sg13g2_pr/rppd.sym} 3000 1200 0 0 {name=Rfmc w=2e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1170 0 0 {name=l115 lab=vcc}
C {devices/lab_pin.sym} 3000 1230 0 0 {name=l116 lab=fm_top}
C {sg13g2_pr/cap_cpara.sym} 3300 1200 0 0 {name=Cfmp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3300 1170 0 0 {name=l117 lab=fm_p}
C {devices/lab_pin.sym} 3300 1230 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=Cfmn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l119 lab=fm_n}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1500 0 0 {name=Qfs1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l121 lab=qn}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l122 lab=fm_p}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l123 lab=fs_et}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=Qfs2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l125 lab=qp}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l126 lab=fm_n}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l127 lab=fs_et}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1500 0 0 {name=Qfs3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l129 lab=qn}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l130 lab=qp}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l131 lab=fs_eh}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1500 0 0 {name=Qfs4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l133 lab=qp}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l134 lab=qn}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l135 lab=fs_eh}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1500 0 0 {name=Qfs5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l137 lab=fs_et}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l138 lab=fp}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l139 lab=fs_tail}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 1500 0 0 {name=Qfs6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l141 lab=fs_eh}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l142 lab=fn}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l143 lab=fs_tail}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 1500 0 0 {name=Qfst model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l145 lab=fs_tail}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l146 lab=vbn}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l147 lab=fs_te}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l148 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 1500 0 0 {name=Rfst w=1e-06 l=1.2e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1470 0 0 {name=l149 lab=fs_te}
C {devices/lab_pin.sym} 2400 1530 0 0 {name=l150 lab=vss}
C {sg13g2_pr/rppd.sym} 2700 1500 0 0 {name=Rfsp w=1e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1470 0 0 {name=l151 lab=fs_top}
C {devices/lab_pin.sym} 2700 1530 0 0 {name=l152 lab=qp}
C {sg13g2_pr/rppd.sym} 3000 1500 0 0 {name=Rfsn w=1e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1470 0 0 {name=l153 lab=fs_top}
C {devices/lab_pin.sym} 3000 1530 0 0 {name=l154 lab=qn}
C {sg13g2_pr/rppd.sym} 3300 1500 0 0 {name=Rfsc w=2e-06 l=2.29e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 1470 0 0 {name=l155 lab=vcc}
C {devices/lab_pin.sym} 3300 1530 0 0 {name=l156 lab=fs_top}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=Cfsp model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l157 lab=qp}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=Cfsn model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l159 lab=qn}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l160 lab=vss}
