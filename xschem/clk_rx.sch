v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {TERMINATION} -520 -160 0 0 0.4 0.4 {}
T {50 ohm a side} -280 200 0 0 0.2 0.2 {}
T {vct follows the CM of b1,
so stage 1 sits at its own
output level} -520 400 0 0 0.2 0.2 {}
T {FIRST BUFFER} 540 -400 0 0 0.4 0.4 {}
T {2 mA into 120 ohm, 110 mV a side} 540 -360 0 0 0.2 0.2 {}
T {573 ohm with D1 across it puts b1
at VCC - 0.99 V at cold. D1 takes more
of the current as Vbe falls, so the
level follows the latches' Vbe} 820 -340 0 0 0.2 0.2 {}
T {2 k CM sense, 6% gain loss} 840 -140 0 0 0.2 0.2 {}
T {SECOND BUFFER TO THE LATCHES} 960 -460 0 0 0.4 0.4 {}
T {5 mA into 40 ohm for the clock load} 1100 170 0 0 0.2 0.2 {}
T {400 ohm and D2 as in stage 1: clock
CM VCC - 1.02 V at cold, VCC - 0.94 V
at slow, so the latch clock pairs stay
near 0.3 V forward at every corner} 1330 -240 0 0 0.2 0.2 {}
T {CASCODE BIAS} 1660 -260 0 0 0.4 0.4 {}
T {vcas = 0.56 VCC, 0.8 mA so that
the line settles within 4 ns of
the supply ramp} 1830 -200 0 0 0.2 0.2 {}
T {vcas_out = 0.74 VCC, 0.8 mA} 1830 120 0 0 0.2 0.2 {}
N -500 0 -300 0 {}
N -300 0 -100 0 {}
N -100 0 560 0 {}
N -500 300 -300 300 {}
N -300 300 -100 300 {}
N -100 300 760 300 {}
N 760 300 760 0 {}
N -300 60 -300 150 {}
N -300 150 -300 240 {}
N -300 150 -200 150 {}
N -200 150 -100 150 {}
N 600 30 600 80 {}
N 720 30 720 80 {}
N 540 80 600 80 {}
N 600 80 630 80 {}
N 630 80 660 80 {}
N 660 80 720 80 {}
N 660 80 660 110 {}
N 660 170 660 185 {}
N 660 185 660 200 {}
N 600 -90 600 -60 {}
N 600 -60 600 -30 {}
N 720 -90 720 -60 {}
N 720 -60 720 -30 {}
N 600 -150 660 -150 {}
N 660 -150 720 -150 {}
N 720 -150 760 -150 {}
N 760 -150 800 -150 {}
N 660 -180 660 -150 {}
N 800 -180 800 -150 {}
N 660 -240 760 -240 {}
N 760 -240 800 -240 {}
N 760 -210 760 -240 {}
N 420 -60 480 -60 {}
N 480 -60 540 -60 {}
N 540 -60 600 -60 {}
N 720 -60 780 -60 {}
N 780 -60 840 -60 {}
N 840 -60 840 0 {}
N 840 0 880 0 {}
N 880 0 960 0 {}
N 1160 0 1200 0 {}
N 1000 30 1000 80 {}
N 1120 30 1120 80 {}
N 980 80 1000 80 {}
N 1000 80 1030 80 {}
N 1030 80 1060 80 {}
N 1060 80 1120 80 {}
N 1060 80 1060 110 {}
N 1060 170 1060 185 {}
N 1060 185 1060 200 {}
N 1000 -90 1000 -60 {}
N 1000 -60 1000 -30 {}
N 1120 -90 1120 -60 {}
N 1120 -60 1120 -30 {}
N 1000 -150 1060 -150 {}
N 1060 -150 1120 -150 {}
N 1120 -150 1160 -150 {}
N 1160 -150 1200 -150 {}
N 1060 -180 1060 -150 {}
N 1200 -180 1200 -150 {}
N 1060 -240 1160 -240 {}
N 1160 -240 1200 -240 {}
N 1160 -210 1160 -240 {}
N 1120 -60 1280 -60 {}
N 1280 -60 1400 -60 {}
N 920 -60 1000 -60 {}
N 920 -300 920 -60 {}
N 920 -300 1280 -300 {}
N 1280 -300 1400 -300 {}
N 1700 -100 1700 -70 {}
N 1700 -70 1700 -40 {}
N 1700 -70 1800 -70 {}
N 1800 -70 1900 -70 {}
N 1700 200 1700 230 {}
N 1700 230 1700 260 {}
N 1700 230 1800 230 {}
N 1800 230 1900 230 {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=clkp}
C {devices/ipin.sym} -500 300 0 0 {name=p2 lab=clkn}
C {devices/opin.sym} 1400 -60 0 0 {name=p3 lab=ckp}
C {devices/opin.sym} 1400 -300 0 0 {name=p4 lab=ckn}
C {devices/opin.sym} 1900 -70 0 0 {name=p5 lab=vcas}
C {devices/opin.sym} 1900 230 0 0 {name=p6 lab=vcas_out}
C {devices/ipin.sym} -500 -300 0 0 {name=p7 lab=vbn}
C {devices/iopin.sym} -500 -340 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} -500 -380 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} -300 30 0 0 {name=R1 w=4e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -300 270 0 0 {name=R2 w=4e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_wire.sym} -200 150 0 0 {name=l1 lab=vct}
C {sg13g2_pr/cap_cmim.sym} -100 180 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 210 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 30 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} -100 60 0 0 {name=l3 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 330 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} -100 360 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 580 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 600 0 0 0 {name=l5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 740 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 0 0 0 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 140 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 620 140 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 660 140 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 660 230 0 0 {name=R5 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 660 260 0 0 {name=l9 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 110 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 540 140 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 600 -120 0 0 {name=R7 w=4e-6 l=1.58e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 -120 0 0 {name=R6 w=4e-6 l=1.58e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 660 -210 0 0 {name=R8 w=2e-6 l=4.14e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -240 0 0 {name=l11 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 780 -210 0 0 {name=D1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 800 -210 0 0 {name=l12 lab=vss}
C {devices/lab_wire.sym} 760 -150 0 0 {name=l13 lab=top1}
C {sg13g2_pr/rppd.sym} 480 -90 0 0 {name=RV1 w=1e-6 l=7.42e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l14 lab=vct}
C {devices/lab_wire.sym} 540 -60 0 0 {name=l15 lab=b1n}
C {sg13g2_pr/cap_cpara.sym} 420 -90 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 840 -90 0 0 {name=RV2 w=1e-6 l=7.42e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -120 0 0 {name=l17 lab=vct}
C {devices/lab_wire.sym} 780 -60 0 0 {name=l18 lab=b1p}
C {sg13g2_pr/cap_cpara.sym} 880 30 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 880 60 0 0 {name=l19 lab=vss}
C {sg13g2_pr/npn13G2.sym} 980 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1140 0 0 1 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l22 lab=b1n}
C {sg13g2_pr/npn13G2.sym} 1040 140 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1020 140 0 0 {name=l23 lab=vbn}
C {devices/lab_pin.sym} 1060 140 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 1060 230 0 0 {name=R9 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=10 spiceprefix=X}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l25 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 110 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 980 140 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 -120 0 0 {name=R11 w=6e-6 l=0.653e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1120 -120 0 0 {name=R10 w=6e-6 l=0.653e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1060 -210 0 0 {name=R12 w=4e-6 l=5.88e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -240 0 0 {name=l27 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 1180 -210 0 0 {name=D2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1200 -210 0 0 {name=l28 lab=vss}
C {devices/lab_wire.sym} 1160 -150 0 0 {name=l29 lab=top2}
C {sg13g2_pr/cap_cpara.sym} 1280 -30 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 -270 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l31 lab=vss}
C {sg13g2_pr/rppd.sym} 1700 -130 0 0 {name=R13 w=1e-6 l=5.015e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -160 0 0 {name=l32 lab=vcc}
C {sg13g2_pr/rppd.sym} 1700 -10 0 0 {name=R14 w=1e-6 l=6.458e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 20 0 0 {name=l33 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 -40 0 0 {name=C2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -10 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 1700 170 0 0 {name=R15 w=1e-6 l=2.854e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 140 0 0 {name=l35 lab=vcc}
C {sg13g2_pr/rppd.sym} 1700 290 0 0 {name=R16 w=1e-6 l=8.623e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 320 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 260 0 0 {name=C3 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l37 lab=vss}
C {devices/lab_wire.sym} 630 80 0 0 {name=l38 lab=b1e}
C {devices/lab_wire.sym} 660 185 0 0 {name=l39 lab=te1}
C {devices/lab_wire.sym} 1030 80 0 0 {name=l40 lab=b2e}
C {devices/lab_wire.sym} 1060 185 0 0 {name=l41 lab=te2}
