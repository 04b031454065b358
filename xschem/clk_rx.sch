v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {TERMINATION} -40 -120 0 0 0.4 0.4 {}
T {50 ohm} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=clkp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vct}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=4e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=clkn}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=vct}
T {vct = 0.66 VCC} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=1e-6 l=16.08e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=vcc}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=vct}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R4 w=1e-6 l=31.46e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 lab=vct}
C {devices/lab_pin.sym} 900 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l9 lab=vct}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l10 lab=vss}
T {FIRST BUFFER} 1460 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l11 lab=b1n}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l12 lab=clkp}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l13 lab=b1e}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l15 lab=b1p}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l16 lab=clkn}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l17 lab=b1e}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l19 lab=b1e}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l21 lab=te_b1}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R5 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l23 lab=te_b1}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=R6 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l25 lab=top1}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l26 lab=b1p}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=R7 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l27 lab=top1}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l28 lab=b1n}
T {375 ohm, output CM VCC - 0.85 V} 3340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 0 0 0 {name=R8 w=2e-6 l=2.615e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l29 lab=vcc}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l30 lab=top1}
T {SECOND BUFFER TO THE LATCHES} 3560 -120 0 0 0.4 0.4 {}
T {5 mA into 40 ohm for the clock load} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l31 lab=ckn}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l32 lab=b1p}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l33 lab=b2e}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3900 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 3920 -30 0 0 {name=l35 lab=ckp}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l36 lab=b1n}
C {devices/lab_pin.sym} 3920 30 0 0 {name=l37 lab=b2e}
C {devices/lab_pin.sym} 3920 0 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l39 lab=b2e}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l41 lab=te_b2}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 4500 0 0 0 {name=R9 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=10 spiceprefix=X}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=l43 lab=te_b2}
C {devices/lab_pin.sym} 4500 30 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R10 w=6e-6 l=0.653e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l45 lab=top2}
C {devices/lab_pin.sym} 0 330 0 0 {name=l46 lab=ckp}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R11 w=6e-6 l=0.653e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l47 lab=top2}
C {devices/lab_pin.sym} 300 330 0 0 {name=l48 lab=ckn}
T {180 ohm, clock CM VCC - 1.0 V} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R12 w=4e-6 l=2.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l49 lab=vcc}
C {devices/lab_pin.sym} 600 330 0 0 {name=l50 lab=top2}
T {CASCODE BIAS} 860 180 0 0 0.4 0.4 {}
T {vcas = 0.56 VCC} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R13 w=1e-6 l=10.3e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l51 lab=vcc}
C {devices/lab_pin.sym} 900 330 0 0 {name=l52 lab=vcas}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R14 w=1e-6 l=13.19e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l53 lab=vcas}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l55 lab=vcas}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l56 lab=vss}
T {vcas_out = 0.74 VCC} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R15 w=1e-6 l=5.98e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l57 lab=vcc}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l58 lab=vcas_out}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=R16 w=1e-6 l=17.52e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l59 lab=vcas_out}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=C3 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l61 lab=vcas_out}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l62 lab=vss}
T {WIRE} 2660 180 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 2700 300 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l63 lab=clkp}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 300 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l65 lab=clkn}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 300 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3300 270 0 0 {name=l67 lab=b1p}
C {devices/lab_pin.sym} 3300 330 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 300 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3600 270 0 0 {name=l69 lab=b1n}
C {devices/lab_pin.sym} 3600 330 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3900 300 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 3900 270 0 0 {name=l71 lab=ckp}
C {devices/lab_pin.sym} 3900 330 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 300 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 4200 270 0 0 {name=l73 lab=ckn}
C {devices/lab_pin.sym} 4200 330 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4500 300 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 4500 270 0 0 {name=l75 lab=b1e}
C {devices/lab_pin.sym} 4500 330 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l77 lab=b2e}
C {devices/lab_pin.sym} 0 630 0 0 {name=l78 lab=vss}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=clkp}
C {devices/ipin.sym} -400 -140 0 0 {name=p2 lab=clkn}
C {devices/opin.sym} -400 -180 0 0 {name=p3 lab=ckp}
C {devices/opin.sym} -400 -220 0 0 {name=p4 lab=ckn}
C {devices/opin.sym} -400 -260 0 0 {name=p5 lab=vcas}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=vcas_out}
C {devices/ipin.sym} -400 -340 0 0 {name=p7 lab=vbn}
C {devices/iopin.sym} -400 -380 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} -400 -420 0 0 {name=p9 lab=vss}
