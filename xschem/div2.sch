v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=ckp}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=ckn}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=rstn}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=mp}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=mn}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=sp}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=sn}
C {devices/opin.sym} -400 80 0 0 {name=p8 lab=kp}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=kn}
C {devices/ipin.sym} -400 160 0 0 {name=p10 lab=vbn}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=vcc}
C {devices/iopin.sym} -400 240 0 0 {name=p12 lab=vss}
T {MASTER, OPEN ON CK LOW} -40 -130 0 0 0.4 0.4 {}
T {no common resistor, so the clock lines sit one Vbe under vcc - 0.1 V} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qm1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=m_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=s_n}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=m_et}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Qm2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=m_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=s_p}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=m_et}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Qm3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=m_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=m_p}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=m_eh}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Qm4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=m_p}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=m_n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=m_eh}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Qm5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=m_et}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=ckn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=m_tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Qm6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=m_eh}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=ckp}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=m_tail}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Qmt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=m_tail}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=m_te}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=Rmt w=1e-06 l=3.85e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l29 lab=m_te}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l30 lab=m_ts}
T {rstn low turns the tail off} 2440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=Mmt model=sg13_lv_nmos w=10u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l31 lab=m_ts}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l32 lab=rstn}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=Rmp w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l35 lab=vcc}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l36 lab=m_p}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=Rmn w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l37 lab=vcc}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l38 lab=m_n}
C {sg13g2_pr/cap_cpara.sym} 3300 0 0 0 {name=Cmp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l39 lab=m_p}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=Cmn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l41 lab=m_n}
C {devices/lab_pin.sym} 0 330 0 0 {name=l42 lab=vss}
T {SLAVE, OPEN ON CK HIGH} -40 470 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Qs1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l43 lab=s_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l44 lab=m_p}
C {devices/lab_pin.sym} 20 630 0 0 {name=l45 lab=s_et}
C {devices/lab_pin.sym} 20 600 0 0 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 600 0 0 {name=Qs2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l47 lab=s_p}
C {devices/lab_pin.sym} 280 600 0 0 {name=l48 lab=m_n}
C {devices/lab_pin.sym} 320 630 0 0 {name=l49 lab=s_et}
C {devices/lab_pin.sym} 320 600 0 0 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=Qs3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 570 0 0 {name=l51 lab=s_n}
C {devices/lab_pin.sym} 580 600 0 0 {name=l52 lab=s_p}
C {devices/lab_pin.sym} 620 630 0 0 {name=l53 lab=s_eh}
C {devices/lab_pin.sym} 620 600 0 0 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 600 0 0 {name=Qs4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 570 0 0 {name=l55 lab=s_p}
C {devices/lab_pin.sym} 880 600 0 0 {name=l56 lab=s_n}
C {devices/lab_pin.sym} 920 630 0 0 {name=l57 lab=s_eh}
C {devices/lab_pin.sym} 920 600 0 0 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Qs5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l59 lab=s_et}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l60 lab=ckp}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l61 lab=s_tail}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=Qs6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l63 lab=s_eh}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l64 lab=ckn}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l65 lab=s_tail}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=Qst model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l67 lab=s_tail}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l68 lab=vbn}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l69 lab=s_te}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l70 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=Rst w=1e-06 l=3.85e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l71 lab=s_te}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l72 lab=s_ts}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=Mst model=sg13_lv_nmos w=10u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l73 lab=s_ts}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l74 lab=rstn}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/rppd.sym} 2700 600 0 0 {name=Rsp w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l77 lab=vcc}
C {devices/lab_pin.sym} 2700 630 0 0 {name=l78 lab=s_p}
C {sg13g2_pr/rppd.sym} 3000 600 0 0 {name=Rsn w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l79 lab=vcc}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l80 lab=s_n}
C {sg13g2_pr/cap_cpara.sym} 3300 600 0 0 {name=Csp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3300 570 0 0 {name=l81 lab=s_p}
C {devices/lab_pin.sym} 3300 630 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=Csn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l83 lab=s_n}
C {devices/lab_pin.sym} 0 930 0 0 {name=l84 lab=vss}
T {RESET STATE} -40 1070 0 0 0.4 0.4 {}
T {50 uA bleed picks the state while the tails are off} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=Rbm w=5e-07 l=9.2e-05 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l85 lab=m_n}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l86 lab=vss}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=Rbs w=5e-07 l=9.2e-05 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l87 lab=s_n}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l88 lab=vss}
T {CLOCK FOLLOWERS} -40 1370 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=Qfmp model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l89 lab=vcc}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l90 lab=m_p}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l91 lab=mp}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l92 lab=vss}
T {drops 0.2 V so the tail stays under 1.6 V Vce at fast} 340 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1500 0 0 {name=Rfmpd w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l93 lab=mp}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l94 lab=fmp_c}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=Qfmpt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l95 lab=fmp_c}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l96 lab=vbn}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l97 lab=fmp_te}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 900 1500 0 0 {name=Rfmpt w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l99 lab=fmp_te}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=Cfmp model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l101 lab=mp}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l102 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1500 0 0 {name=Qfmn model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l103 lab=vcc}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l104 lab=m_n}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l105 lab=mn}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l106 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 1500 0 0 {name=Rfmnd w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l107 lab=mn}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l108 lab=fmn_c}
C {sg13g2_pr/npn13G2.sym} 2100 1500 0 0 {name=Qfmnt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l109 lab=fmn_c}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l110 lab=vbn}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l111 lab=fmn_te}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l112 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 1500 0 0 {name=Rfmnt w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1470 0 0 {name=l113 lab=fmn_te}
C {devices/lab_pin.sym} 2400 1530 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 1500 0 0 {name=Cfmn model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2700 1470 0 0 {name=l115 lab=mn}
C {devices/lab_pin.sym} 2700 1530 0 0 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 1500 0 0 {name=Qfsp model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3020 1470 0 0 {name=l117 lab=vcc}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l118 lab=s_p}
C {devices/lab_pin.sym} 3020 1530 0 0 {name=l119 lab=sp}
C {devices/lab_pin.sym} 3020 1500 0 0 {name=l120 lab=vss}
C {sg13g2_pr/rppd.sym} 3300 1500 0 0 {name=Rfspd w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 1470 0 0 {name=l121 lab=sp}
C {devices/lab_pin.sym} 3300 1530 0 0 {name=l122 lab=fsp_c}
C {sg13g2_pr/npn13G2.sym} 0 1800 0 0 {name=Qfspt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l123 lab=fsp_c}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l124 lab=vbn}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l125 lab=fsp_te}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l126 lab=vss}
C {sg13g2_pr/rppd.sym} 300 1800 0 0 {name=Rfspt w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l127 lab=fsp_te}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=Cfsp model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l129 lab=sp}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l130 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1800 0 0 {name=Qfsn model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l131 lab=vcc}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l132 lab=s_n}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l133 lab=sn}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l134 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=Rfsnd w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l135 lab=sn}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l136 lab=fsn_c}
C {sg13g2_pr/npn13G2.sym} 1500 1800 0 0 {name=Qfsnt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l137 lab=fsn_c}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l138 lab=vbn}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l139 lab=fsn_te}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l140 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=Rfsnt w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1770 0 0 {name=l141 lab=fsn_te}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1800 0 0 {name=Cfsn model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l143 lab=sn}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l144 lab=vss}
T {EXPORT BUFFER AT THE DATA LEVEL} -40 1970 0 0 0.4 0.4 {}
T {driven from the latch, not the follower, to keep Vce under 1.6 V} 40 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2100 0 0 {name=Qk1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l145 lab=kn}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l146 lab=m_p}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l147 lab=k_e}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 2100 0 0 {name=Qk2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l149 lab=kp}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l150 lab=m_n}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l151 lab=k_e}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l152 lab=vss}
C {sg13g2_pr/rppd.sym} 600 2100 0 0 {name=Rkd w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2070 0 0 {name=l153 lab=k_e}
C {devices/lab_pin.sym} 600 2130 0 0 {name=l154 lab=k_c}
C {sg13g2_pr/npn13G2.sym} 900 2100 0 0 {name=Qkt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 2070 0 0 {name=l155 lab=k_c}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l156 lab=vbn}
C {devices/lab_pin.sym} 920 2130 0 0 {name=l157 lab=k_te}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l158 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 2100 0 0 {name=Rkt w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l159 lab=k_te}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l160 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 2100 0 0 {name=Rkp w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2070 0 0 {name=l161 lab=k_top}
C {devices/lab_pin.sym} 1500 2130 0 0 {name=l162 lab=kp}
C {sg13g2_pr/rppd.sym} 1800 2100 0 0 {name=Rkn w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2070 0 0 {name=l163 lab=k_top}
C {devices/lab_pin.sym} 1800 2130 0 0 {name=l164 lab=kn}
C {sg13g2_pr/rppd.sym} 2100 2100 0 0 {name=Rkc w=2e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2070 0 0 {name=l165 lab=vcc}
C {devices/lab_pin.sym} 2100 2130 0 0 {name=l166 lab=k_top}
C {sg13g2_pr/cap_cpara.sym} 2400 2100 0 0 {name=Ckp model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 2400 2070 0 0 {name=l167 lab=kp}
C {devices/lab_pin.sym} 2400 2130 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 2100 0 0 {name=Ckn model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 2700 2070 0 0 {name=l169 lab=kn}
C {devices/lab_pin.sym} 2700 2130 0 0 {name=l170 lab=vss}
