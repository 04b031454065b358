v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {CLOCK PAIR AND TAIL} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=lt}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ckt}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=lc}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=lh}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ckh}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=lc}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=lc}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=te_l}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 lab=te_l}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 lab=vss}
T {TRACK PAIR} 1160 -120 0 0 0.4 0.4 {}
T {four devices a side for matching} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=qn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=dp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 lab=ea}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l19 lab=qp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 lab=dn}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=eb}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l23 lab=qn}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l24 lab=dp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l25 lab=ea}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l27 lab=qp}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l28 lab=dn}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l29 lab=eb}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l31 lab=qn}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l32 lab=dp}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l33 lab=ea}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 0 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l35 lab=qp}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l36 lab=dn}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l37 lab=eb}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l39 lab=qn}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l40 lab=dp}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l41 lab=ea}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3300 0 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l43 lab=qp}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l44 lab=dn}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l45 lab=eb}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l46 lab=vss}
T {keeps dlev of 120 mV in the linear range} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 0 0 0 {name=R2 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l47 lab=ea}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l48 lab=lt}
C {sg13g2_pr/rppd.sym} 3900 0 0 0 {name=R3 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=l49 lab=eb}
C {devices/lab_pin.sym} 3900 30 0 0 {name=l50 lab=lt}
T {HOLD PAIR AND LOADS} 4160 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 4200 0 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l51 lab=qn}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l52 lab=qp}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l53 lab=lh}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4500 0 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4520 -30 0 0 {name=l55 lab=qp}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l56 lab=qn}
C {devices/lab_pin.sym} 4520 30 0 0 {name=l57 lab=lh}
C {devices/lab_pin.sym} 4520 0 0 0 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l59 lab=qn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l60 lab=qp}
C {devices/lab_pin.sym} 20 330 0 0 {name=l61 lab=lh}
C {devices/lab_pin.sym} 20 300 0 0 {name=l62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l63 lab=qp}
C {devices/lab_pin.sym} 280 300 0 0 {name=l64 lab=qn}
C {devices/lab_pin.sym} 320 330 0 0 {name=l65 lab=lh}
C {devices/lab_pin.sym} 320 300 0 0 {name=l66 lab=vss}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R4 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l67 lab=top}
C {devices/lab_pin.sym} 600 330 0 0 {name=l68 lab=qp}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R5 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l69 lab=top}
C {devices/lab_pin.sym} 900 330 0 0 {name=l70 lab=qn}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R6 w=10e-6 l=1.24e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l71 lab=vcc}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l72 lab=top}
T {TRIM PAIR} 1460 180 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1500 300 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l73 lab=qp}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l74 lab=vcas_out}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l75 lab=itrp}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 300 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l77 lab=qn}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l78 lab=vcas_out}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l79 lab=itrn}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l80 lab=vss}
T {THRESHOLD} 2060 180 0 0 0.4 0.4 {}
T {dlev is static, the hold still wins at the full code} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 300 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l81 lab=qp}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l82 lab=vcas_out}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l83 lab=idlev}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l84 lab=vss}
T {WIRE} 2360 180 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 2400 300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l85 lab=qp}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 300 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l87 lab=qn}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 300 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l89 lab=lt}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 300 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3300 270 0 0 {name=l91 lab=lh}
C {devices/lab_pin.sym} 3300 330 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 300 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3600 270 0 0 {name=l93 lab=lc}
C {devices/lab_pin.sym} 3600 330 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3900 300 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3900 270 0 0 {name=l95 lab=idlev}
C {devices/lab_pin.sym} 3900 330 0 0 {name=l96 lab=vss}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -400 -140 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 -180 0 0 {name=p3 lab=ckt}
C {devices/ipin.sym} -400 -220 0 0 {name=p4 lab=ckh}
C {devices/opin.sym} -400 -260 0 0 {name=p5 lab=qp}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=qn}
C {devices/iopin.sym} -400 -340 0 0 {name=p7 lab=itrp}
C {devices/iopin.sym} -400 -380 0 0 {name=p8 lab=itrn}
C {devices/iopin.sym} -400 -420 0 0 {name=p9 lab=idlev}
C {devices/ipin.sym} -400 -460 0 0 {name=p10 lab=vcas_out}
C {devices/ipin.sym} -400 -500 0 0 {name=p11 lab=vbn}
C {devices/iopin.sym} -400 -540 0 0 {name=p12 lab=vcc}
C {devices/iopin.sym} -400 -580 0 0 {name=p13 lab=vss}
