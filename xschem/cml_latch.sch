v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} 820 -250 0 0 {name=p3 lab=ckt}
C {devices/ipin.sym} 1100 -250 2 0 {name=p4 lab=ckh}
C {devices/opin.sym} 2100 -620 0 0 {name=p5 lab=qp}
C {devices/opin.sym} -200 -620 2 0 {name=p6 lab=qn}
C {devices/iopin.sym} 1880 -380 1 0 {name=p7 lab=itrp}
C {devices/iopin.sym} -80 -380 1 0 {name=p8 lab=itrn}
C {devices/iopin.sym} 2280 -340 1 0 {name=p9 lab=idlev}
C {devices/ipin.sym} -300 -200 0 0 {name=p10 lab=vcas_out}
C {devices/ipin.sym} 850 -130 0 0 {name=p11 lab=vbn}
C {devices/iopin.sym} -300 -140 0 0 {name=p12 lab=vcc}
C {devices/iopin.sym} -300 -100 0 0 {name=p13 lab=vss}
T {LOADS} 380 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 950 -800 0 0 {name=R6 w=10e-6 l=1.24e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
T {shifts the output CM to VCC - 0.25 V} 980 -820 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 950 -830 3 0 {name=l1 lab=vcc}
N 950 -770 950 -740 {}
N 320 -740 950 -740 {}
N 950 -740 1680 -740 {}
C {sg13g2_pr/rppd.sym} 320 -680 0 0 {name=R5 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1680 -680 0 0 {name=R4 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 320 -740 320 -710 {}
N 1680 -740 1680 -710 {}
N 320 -650 320 -620 {}
N 1680 -650 1680 -620 {}
N -200 -620 -80 -620 {}
N -80 -620 120 -620 {}
N 120 -620 220 -620 {}
N 220 -620 320 -620 {}
N 320 -620 420 -620 {}
N 420 -620 520 -620 {}
N 520 -620 720 -620 {}
N 720 -620 820 -620 {}
N 1080 -620 1180 -620 {}
N 1180 -620 1380 -620 {}
N 1380 -620 1480 -620 {}
N 1480 -620 1580 -620 {}
N 1580 -620 1680 -620 {}
N 1680 -620 1780 -620 {}
N 1780 -620 1880 -620 {}
N 1880 -620 1980 -620 {}
N 1980 -620 2100 -620 {}
C {sg13g2_pr/cap_cpara.sym} 520 -590 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 520 -560 1 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 -590 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1380 -560 1 0 {name=l3 lab=vss}
T {TRACK PAIR} 100 -420 0 0 0.4 0.4 {}
T {two a side to spare the summer,
trim takes the offset} 100 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 -500 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 200 -500 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
N 120 -530 120 -620 {}
N 220 -530 220 -620 {}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l4 lab=dp}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l5 lab=dp}
C {devices/lab_pin.sym} 120 -500 2 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 220 -500 2 0 {name=l9 lab=vss}
N 120 -470 120 -440 {}
N 220 -470 220 -440 {}
N 120 -440 220 -440 {}
N 220 -440 270 -440 {}
N 270 -440 270 -410 {}
N 270 -440 520 -440 {}
N 520 -440 520 -420 {}
C {sg13g2_pr/npn13G2.sym} 540 -390 0 1 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 560 -390 2 0 {name=l57 lab=ckt}
C {devices/lab_pin.sym} 520 -360 0 0 {name=l58 lab=ckh}
C {devices/lab_pin.sym} 520 -390 0 0 {name=l59 lab=vss}
T {dummy of Q18 on ea: the same clock coupling on both} 580 -420 0 0 0.2 0.2 {}
T {halves, and off, since it sees only the clock swing} 580 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 270 -380 0 0 {name=R2 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
T {sets the threshold per unit of dlev (R3, its twin)} 290 -370 0 0 0.2 0.2 {}
N 270 -350 270 -320 {}
C {sg13g2_pr/npn13G2.sym} 1500 -500 0 1 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1600 -500 0 1 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
N 1480 -530 1480 -620 {}
N 1580 -530 1580 -620 {}
C {devices/lab_pin.sym} 1520 -500 2 0 {name=l12 lab=dn}
C {devices/lab_pin.sym} 1620 -500 2 0 {name=l13 lab=dn}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l17 lab=vss}
N 1480 -470 1480 -440 {}
N 1580 -470 1580 -440 {}
N 1480 -440 1580 -440 {}
N 1580 -440 1630 -440 {}
N 1630 -440 1630 -410 {}
C {sg13g2_pr/rppd.sym} 1630 -380 0 0 {name=R3 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 1630 -350 1630 -320 {}
N 270 -320 600 -320 {}
N 600 -320 920 -320 {}
N 920 -320 1630 -320 {}
C {sg13g2_pr/cap_cpara.sym} 600 -290 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 -260 1 0 {name=l20 lab=vss}
T {HOLD PAIR} 700 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 700 -500 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 800 -500 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1100 -500 0 1 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1200 -500 0 1 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
N 720 -530 720 -620 {}
N 820 -530 820 -620 {}
N 1080 -530 1080 -620 {}
N 1180 -530 1180 -620 {}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l21 lab=qp}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l22 lab=qp}
C {devices/lab_pin.sym} 1120 -500 2 0 {name=l23 lab=qn}
C {devices/lab_pin.sym} 1220 -500 2 0 {name=l24 lab=qn}
C {devices/lab_pin.sym} 720 -500 2 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 820 -500 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l28 lab=vss}
N 720 -470 720 -420 {}
N 820 -470 820 -420 {}
N 1080 -470 1080 -420 {}
N 1180 -470 1180 -420 {}
N 720 -420 820 -420 {}
N 820 -420 900 -420 {}
N 900 -420 980 -420 {}
N 980 -420 1080 -420 {}
N 1080 -420 1180 -420 {}
C {sg13g2_pr/cap_cpara.sym} 900 -390 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 -360 1 0 {name=l29 lab=vss}
T {CLOCK PAIR AND TAIL} 1100 -180 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 900 -250 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1000 -250 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
N 820 -250 880 -250 {}
N 1020 -250 1100 -250 {}
N 920 -280 920 -320 {}
N 980 -280 980 -420 {}
C {devices/lab_pin.sym} 920 -250 2 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l31 lab=vss}
N 920 -220 920 -200 {}
N 920 -200 950 -200 {}
N 950 -200 980 -200 {}
N 980 -200 980 -220 {}
N 980 -200 1050 -200 {}
C {devices/lab_wire.sym} 950 -200 0 0 {name=l50 lab=lc}
C {devices/lab_wire.sym} 600 -320 0 0 {name=l51 lab=lt}
C {devices/lab_wire.sym} 900 -420 0 0 {name=l52 lab=lh}
C {devices/lab_wire.sym} 950 -80 0 0 {name=l53 lab=te_l}
C {devices/lab_wire.sym} 270 -440 0 0 {name=l54 lab=ea}
C {devices/lab_wire.sym} 1630 -440 0 0 {name=l55 lab=eb}
C {devices/lab_wire.sym} 950 -740 0 0 {name=l56 lab=top}
C {sg13g2_pr/cap_cpara.sym} 1050 -170 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1050 -140 1 0 {name=l32 lab=vss}
N 950 -200 950 -160 {}
C {sg13g2_pr/npn13G2.sym} 930 -130 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
N 850 -130 910 -130 {}
C {devices/lab_pin.sym} 950 -130 2 0 {name=l33 lab=vss}
N 950 -100 950 -80 {}
C {sg13g2_pr/rppd.sym} 950 -50 0 0 {name=R1 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 950 -20 1 0 {name=l34 lab=vss}
T {TRIM CASCODES} -240 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} -100 -500 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
N -80 -530 -80 -620 {}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l35 lab=vcas_out}
C {devices/lab_pin.sym} -80 -500 2 0 {name=l36 lab=vss}
N -80 -470 -80 -380 {}
C {sg13g2_pr/npn13G2.sym} 1900 -500 0 1 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
N 1880 -530 1880 -620 {}
C {devices/lab_pin.sym} 1920 -500 2 0 {name=l37 lab=vcas_out}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l39 lab=vss}
N 1880 -470 1880 -380 {}
T {THRESHOLD PAIR} 2240 -1020 0 0 0.4 0.4 {}
T {While the latch tracks, Q18 sinks dlev from eb,} 2240 -980 0 0 0.2 0.2 {}
T {so it flows through the qp half of the track pair.} 2240 -960 0 0 0.2 0.2 {}
T {Into qp directly, dlev left faster than the track} 2240 -930 0 0 0.2 0.2 {}
T {current at the clock edge and kicked the decision toward one.} 2240 -910 0 0 0.2 0.2 {}
T {In hold dlev flows from top through Q21,} 2240 -880 0 0 0.2 0.2 {}
T {so the R6 drop is the same in both phases.} 2240 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 -560 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
N 1680 -740 2420 -740 {}
N 2420 -740 2420 -600 {}
N 2420 -600 2420 -590 {}
N 2380 -600 2420 -600 {}
N 2380 -560 2380 -600 {}
C {devices/lab_pin.sym} 2420 -560 2 0 {name=l45 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2300 -440 0 1 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2400 -440 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
N 2280 -530 2280 -470 {}
C {devices/lab_pin.sym} 2280 -530 1 0 {name=l44 lab=eb}
N 2420 -530 2420 -470 {}
C {devices/lab_pin.sym} 2320 -440 2 0 {name=l38 lab=ckt}
C {devices/lab_pin.sym} 2380 -440 0 0 {name=l42 lab=ckh}
C {devices/lab_pin.sym} 2280 -440 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 2420 -440 2 0 {name=l43 lab=vss}
N 2280 -410 2280 -380 {}
N 2280 -380 2280 -340 {}
N 2280 -380 2340 -380 {}
N 2340 -380 2420 -380 {}
N 2420 -380 2420 -410 {}
C {sg13g2_pr/cap_cpara.sym} 2340 -350 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2340 -320 1 0 {name=l41 lab=vss}
