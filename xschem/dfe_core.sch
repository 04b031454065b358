v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {EVEN SUMMER} -40 -120 0 0 0.4 0.4 {}
T {two devices a side halve the Vbe mismatch} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=sum_en}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=se_ea}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=sum_ep}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=se_eb}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=sum_en}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=se_ea}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=sum_ep}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=se_eb}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {gain about 0.8, one tail so tail mismatch is common mode} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=4e-6 l=2.19e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=se_ea}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=st_e}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R2 w=4e-6 l=2.19e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l19 lab=se_eb}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l20 lab=st_e}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=6}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l21 lab=st_e}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l23 lab=te_se}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R3 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=6 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l25 lab=te_se}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R4 w=4e-6 l=2.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l27 lab=vcc}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l28 lab=sum_ep}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=R5 w=4e-6 l=2.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l29 lab=vcc}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l30 lab=sum_en}
T {H1 TAP} 2960 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l31 lab=sum_ep}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l32 lab=do_p}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l33 lab=h1_e}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3300 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l35 lab=sum_en}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l36 lab=do_n}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l37 lab=h1_e}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l38 lab=vss}
T {keeps the DAC under 1.32 V} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l39 lab=h1_e}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l40 lab=vcas}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l41 lab=ih1_e}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l42 lab=vss}
T {EVEN DATA LATCH} 3860 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 3900 0 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3920 -30 0 0 {name=l43 lab=lt_e}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l44 lab=ckn}
C {devices/lab_pin.sym} 3920 30 0 0 {name=l45 lab=lc_e}
C {devices/lab_pin.sym} 3920 0 0 0 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 0 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l47 lab=lh_e}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l48 lab=ckp}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l49 lab=lc_e}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4500 0 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 4520 -30 0 0 {name=l51 lab=lc_e}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l52 lab=vbn}
C {devices/lab_pin.sym} 4520 30 0 0 {name=l53 lab=te_le}
C {devices/lab_pin.sym} 4520 0 0 0 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R6 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l55 lab=te_le}
C {devices/lab_pin.sym} 0 330 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l57 lab=de_n}
C {devices/lab_pin.sym} 280 300 0 0 {name=l58 lab=sum_ep}
C {devices/lab_pin.sym} 320 330 0 0 {name=l59 lab=lt_e}
C {devices/lab_pin.sym} 320 300 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 270 0 0 {name=l61 lab=de_p}
C {devices/lab_pin.sym} 580 300 0 0 {name=l62 lab=sum_en}
C {devices/lab_pin.sym} 620 330 0 0 {name=l63 lab=lt_e}
C {devices/lab_pin.sym} 620 300 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 300 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 270 0 0 {name=l65 lab=de_n}
C {devices/lab_pin.sym} 880 300 0 0 {name=l66 lab=de_p}
C {devices/lab_pin.sym} 920 330 0 0 {name=l67 lab=lh_e}
C {devices/lab_pin.sym} 920 300 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l69 lab=de_p}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l70 lab=de_n}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l71 lab=lh_e}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l72 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=R7 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l73 lab=top_e}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l74 lab=de_p}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R8 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l75 lab=top_e}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l76 lab=de_n}
T {sets the output CM near VCC - 0.2 V} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=R9 w=10e-6 l=0.88e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l77 lab=vcc}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l78 lab=top_e}
T {TRIM PAIR} 2360 180 0 0 0.4 0.4 {}
T {base near 0.74 VCC keeps Vce under 1.6 V} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 300 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l79 lab=de_p}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l80 lab=vcas_out}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l81 lab=itr_dep}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 300 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l83 lab=de_n}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l84 lab=vcas_out}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l85 lab=itr_den}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l86 lab=vss}
T {WIRE} 2960 180 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 3000 300 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l87 lab=sum_ep}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 300 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 3300 270 0 0 {name=l89 lab=sum_en}
C {devices/lab_pin.sym} 3300 330 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 300 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 3600 270 0 0 {name=l91 lab=de_p}
C {devices/lab_pin.sym} 3600 330 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3900 300 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 3900 270 0 0 {name=l93 lab=de_n}
C {devices/lab_pin.sym} 3900 330 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 300 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 4200 270 0 0 {name=l95 lab=h1_e}
C {devices/lab_pin.sym} 4200 330 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4500 300 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 4500 270 0 0 {name=l97 lab=lt_e}
C {devices/lab_pin.sym} 4500 330 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l99 lab=lh_e}
C {devices/lab_pin.sym} 0 630 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l101 lab=lc_e}
C {devices/lab_pin.sym} 300 630 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l103 lab=st_e}
C {devices/lab_pin.sym} 600 630 0 0 {name=l104 lab=vss}
T {ODD SUMMER} 860 480 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 900 600 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 570 0 0 {name=l105 lab=sum_on}
C {devices/lab_pin.sym} 880 600 0 0 {name=l106 lab=inp}
C {devices/lab_pin.sym} 920 630 0 0 {name=l107 lab=se_oa}
C {devices/lab_pin.sym} 920 600 0 0 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l109 lab=sum_op}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l110 lab=inn}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l111 lab=se_ob}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l113 lab=sum_on}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l114 lab=inp}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l115 lab=se_oa}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l117 lab=sum_op}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l118 lab=inn}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l119 lab=se_ob}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l120 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=R10 w=4e-6 l=2.19e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l121 lab=se_oa}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l122 lab=st_o}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=R11 w=4e-6 l=2.19e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l123 lab=se_ob}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l124 lab=st_o}
C {sg13g2_pr/npn13G2.sym} 2700 600 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=6}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l125 lab=st_o}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l126 lab=vbn}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l127 lab=te_so}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l128 lab=vss}
C {sg13g2_pr/rppd.sym} 3000 600 0 0 {name=R12 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=6 spiceprefix=X}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l129 lab=te_so}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l130 lab=vss}
C {sg13g2_pr/rppd.sym} 3300 600 0 0 {name=R13 w=4e-6 l=2.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 570 0 0 {name=l131 lab=vcc}
C {devices/lab_pin.sym} 3300 630 0 0 {name=l132 lab=sum_op}
C {sg13g2_pr/rppd.sym} 3600 600 0 0 {name=R14 w=4e-6 l=2.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 570 0 0 {name=l133 lab=vcc}
C {devices/lab_pin.sym} 3600 630 0 0 {name=l134 lab=sum_on}
T {H1 TAP} 3860 480 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 3900 600 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3920 570 0 0 {name=l135 lab=sum_op}
C {devices/lab_pin.sym} 3880 600 0 0 {name=l136 lab=de_p}
C {devices/lab_pin.sym} 3920 630 0 0 {name=l137 lab=h1_o}
C {devices/lab_pin.sym} 3920 600 0 0 {name=l138 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 600 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4220 570 0 0 {name=l139 lab=sum_on}
C {devices/lab_pin.sym} 4180 600 0 0 {name=l140 lab=de_n}
C {devices/lab_pin.sym} 4220 630 0 0 {name=l141 lab=h1_o}
C {devices/lab_pin.sym} 4220 600 0 0 {name=l142 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4500 600 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4520 570 0 0 {name=l143 lab=h1_o}
C {devices/lab_pin.sym} 4480 600 0 0 {name=l144 lab=vcas}
C {devices/lab_pin.sym} 4520 630 0 0 {name=l145 lab=ih1_o}
C {devices/lab_pin.sym} 4520 600 0 0 {name=l146 lab=vss}
T {ODD DATA LATCH} -40 780 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 870 0 0 {name=l147 lab=lt_o}
C {devices/lab_pin.sym} -20 900 0 0 {name=l148 lab=ckp}
C {devices/lab_pin.sym} 20 930 0 0 {name=l149 lab=lc_o}
C {devices/lab_pin.sym} 20 900 0 0 {name=l150 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 900 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 870 0 0 {name=l151 lab=lh_o}
C {devices/lab_pin.sym} 280 900 0 0 {name=l152 lab=ckn}
C {devices/lab_pin.sym} 320 930 0 0 {name=l153 lab=lc_o}
C {devices/lab_pin.sym} 320 900 0 0 {name=l154 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 900 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 620 870 0 0 {name=l155 lab=lc_o}
C {devices/lab_pin.sym} 580 900 0 0 {name=l156 lab=vbn}
C {devices/lab_pin.sym} 620 930 0 0 {name=l157 lab=te_lo}
C {devices/lab_pin.sym} 620 900 0 0 {name=l158 lab=vss}
C {sg13g2_pr/rppd.sym} 900 900 0 0 {name=R15 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 900 870 0 0 {name=l159 lab=te_lo}
C {devices/lab_pin.sym} 900 930 0 0 {name=l160 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l161 lab=do_n}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l162 lab=sum_op}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l163 lab=lt_o}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l164 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 900 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l165 lab=do_p}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l166 lab=sum_on}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l167 lab=lt_o}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l168 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 900 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l169 lab=do_n}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l170 lab=do_p}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l171 lab=lh_o}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l172 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 900 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l173 lab=do_p}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l174 lab=do_n}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l175 lab=lh_o}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l176 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 900 0 0 {name=R16 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l177 lab=top_o}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l178 lab=do_p}
C {sg13g2_pr/rppd.sym} 2700 900 0 0 {name=R17 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 870 0 0 {name=l179 lab=top_o}
C {devices/lab_pin.sym} 2700 930 0 0 {name=l180 lab=do_n}
C {sg13g2_pr/rppd.sym} 3000 900 0 0 {name=R18 w=10e-6 l=0.88e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 870 0 0 {name=l181 lab=vcc}
C {devices/lab_pin.sym} 3000 930 0 0 {name=l182 lab=top_o}
T {TRIM PAIR} 3260 780 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 3300 900 0 0 {name=Q33 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3320 870 0 0 {name=l183 lab=do_p}
C {devices/lab_pin.sym} 3280 900 0 0 {name=l184 lab=vcas_out}
C {devices/lab_pin.sym} 3320 930 0 0 {name=l185 lab=itr_dop}
C {devices/lab_pin.sym} 3320 900 0 0 {name=l186 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3600 900 0 0 {name=Q34 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3620 870 0 0 {name=l187 lab=do_n}
C {devices/lab_pin.sym} 3580 900 0 0 {name=l188 lab=vcas_out}
C {devices/lab_pin.sym} 3620 930 0 0 {name=l189 lab=itr_don}
C {devices/lab_pin.sym} 3620 900 0 0 {name=l190 lab=vss}
T {WIRE} 3860 780 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 3900 900 0 0 {name=CW10 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 3900 870 0 0 {name=l191 lab=sum_op}
C {devices/lab_pin.sym} 3900 930 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 900 0 0 {name=CW11 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 4200 870 0 0 {name=l193 lab=sum_on}
C {devices/lab_pin.sym} 4200 930 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4500 900 0 0 {name=CW12 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 4500 870 0 0 {name=l195 lab=do_p}
C {devices/lab_pin.sym} 4500 930 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW13 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l197 lab=do_n}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l199 lab=h1_o}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l201 lab=lt_o}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l203 lab=lh_o}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l205 lab=lc_o}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l207 lab=st_o}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l208 lab=vss}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -140 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -180 0 0 {name=p3 lab=ckp}
C {devices/ipin.sym} -400 -220 0 0 {name=p4 lab=ckn}
C {devices/opin.sym} -400 -260 0 0 {name=p5 lab=de_p}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=de_n}
C {devices/opin.sym} -400 -340 0 0 {name=p7 lab=do_p}
C {devices/opin.sym} -400 -380 0 0 {name=p8 lab=do_n}
C {devices/opin.sym} -400 -420 0 0 {name=p9 lab=sum_ep}
C {devices/opin.sym} -400 -460 0 0 {name=p10 lab=sum_en}
C {devices/opin.sym} -400 -500 0 0 {name=p11 lab=sum_op}
C {devices/opin.sym} -400 -540 0 0 {name=p12 lab=sum_on}
C {devices/iopin.sym} -400 -580 0 0 {name=p13 lab=ih1_e}
C {devices/iopin.sym} -400 -620 0 0 {name=p14 lab=ih1_o}
C {devices/iopin.sym} -400 -660 0 0 {name=p15 lab=itr_dep}
C {devices/iopin.sym} -400 -700 0 0 {name=p16 lab=itr_den}
C {devices/iopin.sym} -400 -740 0 0 {name=p17 lab=itr_dop}
C {devices/iopin.sym} -400 -780 0 0 {name=p18 lab=itr_don}
C {devices/ipin.sym} -400 -820 0 0 {name=p19 lab=vcas}
C {devices/ipin.sym} -400 -860 0 0 {name=p20 lab=vcas_out}
C {devices/ipin.sym} -400 -900 0 0 {name=p21 lab=vbn}
C {devices/iopin.sym} -400 -940 0 0 {name=p22 lab=vcc}
C {devices/iopin.sym} -400 -980 0 0 {name=p23 lab=vss}
