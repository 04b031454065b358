v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {EVEN DATA LATCH} 0 -700 0 0 0.4 0.4 {}
T {TRIM} -260 -700 0 0 0.4 0.4 {}
T {EVEN SUMMER} 960 -700 0 0 0.4 0.4 {}
T {H1 TAP} 1640 -700 0 0 0.4 0.4 {}
T {H1 TAP} 2180 -700 0 0 0.4 0.4 {}
T {ODD SUMMER} 2560 -700 0 0 0.4 0.4 {}
T {ODD DATA LATCH} 3300 -700 0 0 0.4 0.4 {}
T {TRIM} 3940 -700 0 0 0.4 0.4 {}
T {R9 sets the output CM near VCC - 0.2 V} 20 -570 0 0 0.2 0.2 {}
T {R18 sets the output CM near VCC - 0.2 V} 3420 -570 0 0 0.2 0.2 {}
T {base near 0.74 VCC keeps
Vce under 1.6 V} -260 0 0 0 0.2 0.2 {}
T {base near 0.74 VCC keeps
Vce under 1.6 V} 3940 0 0 0 0.2 0.2 {}
T {two devices a side halve the Vbe mismatch} 960 220 0 0 0.2 0.2 {}
T {R1 R2 set the gain near 0.8, one tail so
tail mismatch is common mode} 960 250 0 0 0.2 0.2 {}
T {two devices a side halve the Vbe mismatch} 2560 220 0 0 0.2 0.2 {}
T {R10 R11 set the gain near 0.8, one tail so
tail mismatch is common mode} 2560 250 0 0 0.2 0.2 {}
T {Q8 cascode keeps the DAC
under 1.32 V} 1520 120 0 0 0.2 0.2 {}
T {Q25 cascode keeps the DAC
under 1.32 V} 2300 120 0 0 0.2 0.2 {}
C {devices/ipin.sym} -500 100 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -500 140 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -500 180 0 0 {name=p3 lab=ckp}
C {devices/ipin.sym} -500 220 0 0 {name=p4 lab=ckn}
C {devices/opin.sym} -300 -340 0 1 {name=p5 lab=de_p}
C {devices/opin.sym} -300 -300 0 1 {name=p6 lab=de_n}
C {devices/opin.sym} 4300 -340 0 0 {name=p7 lab=do_p}
C {devices/opin.sym} 4300 -300 0 0 {name=p8 lab=do_n}
C {devices/opin.sym} 960 -270 0 1 {name=p9 lab=sum_ep}
C {devices/opin.sym} 960 -310 0 1 {name=p10 lab=sum_en}
C {devices/opin.sym} 3040 -270 0 0 {name=p11 lab=sum_op}
C {devices/opin.sym} 3040 -310 0 0 {name=p12 lab=sum_on}
C {devices/iopin.sym} 1770 60 1 0 {name=p13 lab=ih1_e}
C {devices/iopin.sym} 2230 60 1 0 {name=p14 lab=ih1_o}
C {devices/iopin.sym} 40 -130 1 0 {name=p15 lab=itr_dep}
C {devices/iopin.sym} -200 -130 1 0 {name=p16 lab=itr_den}
C {devices/iopin.sym} 3960 -130 1 0 {name=p17 lab=itr_dop}
C {devices/iopin.sym} 4200 -130 1 0 {name=p18 lab=itr_don}
C {devices/ipin.sym} -500 260 0 0 {name=p19 lab=vcas}
C {devices/ipin.sym} -500 300 0 0 {name=p20 lab=vcas_out}
C {devices/ipin.sym} -500 340 0 0 {name=p21 lab=vbn}
C {devices/iopin.sym} -300 -600 0 1 {name=p22 lab=vcc}
C {devices/iopin.sym} -500 420 0 1 {name=p23 lab=vss}
C {devices/lab_wire.sym} 250 -500 0 0 {name=l87 lab=top_e}
C {devices/lab_wire.sym} 250 -140 0 0 {name=l88 lab=lh_e}
C {devices/lab_wire.sym} 610 -140 0 0 {name=l89 lab=lt_e}
C {devices/lab_wire.sym} 430 40 0 0 {name=l90 lab=lc_e}
C {devices/lab_wire.sym} 430 180 0 0 {name=l91 lab=te_le}
C {devices/lab_wire.sym} 1100 -140 0 0 {name=l92 lab=se_ea}
C {devices/lab_wire.sym} 1400 -140 0 0 {name=l93 lab=se_eb}
C {devices/lab_wire.sym} 1250 -40 0 0 {name=l94 lab=st_e}
C {devices/lab_wire.sym} 1250 120 0 0 {name=l95 lab=te_se}
C {devices/lab_wire.sym} 1770 -140 0 0 {name=l96 lab=h1_e}
C {devices/lab_wire.sym} 3750 -500 0 0 {name=l97 lab=top_o}
C {devices/lab_wire.sym} 3750 -140 0 0 {name=l98 lab=lh_o}
C {devices/lab_wire.sym} 3390 -140 0 0 {name=l99 lab=lt_o}
C {devices/lab_wire.sym} 3570 40 0 0 {name=l100 lab=lc_o}
C {devices/lab_wire.sym} 3570 180 0 0 {name=l101 lab=te_lo}
C {devices/lab_wire.sym} 2900 -140 0 0 {name=l102 lab=se_oa}
C {devices/lab_wire.sym} 2600 -140 0 0 {name=l103 lab=se_ob}
C {devices/lab_wire.sym} 2750 -40 0 0 {name=l104 lab=st_o}
C {devices/lab_wire.sym} 2750 120 0 0 {name=l105 lab=te_so}
C {devices/lab_wire.sym} 2230 -140 0 0 {name=l106 lab=h1_o}
N -300 -600 250 -600 {}
N 250 -600 1100 -600 {}
N 1100 -600 1400 -600 {}
N 1400 -600 2600 -600 {}
N 2600 -600 2900 -600 {}
N 2900 -600 3750 -600 {}
C {sg13g2_pr/rppd.sym} 250 -550 0 0 {name=R9 w=10e-6 l=0.88e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 250 -600 250 -580 {}
N 250 -520 250 -500 {}
N 180 -500 250 -500 {}
N 250 -500 320 -500 {}
N 180 -500 180 -470 {}
N 320 -500 320 -470 {}
C {sg13g2_pr/rppd.sym} 180 -440 0 0 {name=R7 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 -440 0 0 {name=R8 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 180 -410 180 -380 {}
N 180 -380 180 -340 {}
N 180 -340 180 -270 {}
N 180 -270 180 -230 {}
C {sg13g2_pr/cap_cpara.sym} 150 -380 1 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 120 -380 0 0 {name=l1 lab=vss}
N 320 -410 320 -380 {}
C {sg13g2_pr/cap_cpara.sym} 350 -380 3 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 380 -380 0 1 {name=l2 lab=vss}
N 320 -380 320 -300 {}
N 320 -300 320 -250 {}
N 320 -250 320 -230 {}
N 40 -340 180 -340 {}
N 180 -340 540 -340 {}
N -200 -300 320 -300 {}
N 320 -300 680 -300 {}
N -300 -340 40 -340 {}
N -300 -300 -200 -300 {}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 1 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l4 lab=vss}
N 220 -200 220 -250 {}
N 220 -250 320 -250 {}
N 280 -200 280 -270 {}
N 180 -270 280 -270 {}
N 180 -170 180 -140 {}
N 320 -170 320 -140 {}
N 180 -140 250 -140 {}
N 250 -140 320 -140 {}
N 250 -140 250 -120 {}
N 250 -120 250 -50 {}
C {sg13g2_pr/cap_cpara.sym} 220 -120 1 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 190 -120 0 0 {name=l5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 230 -20 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 210 -20 0 0 {name=l6 lab=ckp}
C {devices/lab_pin.sym} 250 -20 0 1 {name=l7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 -200 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l8 lab=sum_en}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 -200 0 1 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l10 lab=sum_ep}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l11 lab=vss}
N 540 -230 540 -340 {}
N 680 -230 680 -300 {}
N 540 -170 540 -140 {}
N 680 -170 680 -140 {}
N 540 -140 610 -140 {}
N 610 -140 680 -140 {}
N 610 -140 610 -120 {}
N 610 -120 610 -50 {}
C {sg13g2_pr/cap_cpara.sym} 640 -120 3 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 670 -120 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 630 -20 0 1 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 650 -20 0 1 {name=l13 lab=ckn}
C {devices/lab_pin.sym} 610 -20 0 0 {name=l14 lab=vss}
N 250 10 250 40 {}
N 610 10 610 40 {}
N 250 40 430 40 {}
N 430 40 610 40 {}
N 430 40 430 60 {}
N 430 60 430 90 {}
C {sg13g2_pr/cap_cpara.sym} 460 60 3 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 490 60 0 1 {name=l15 lab=vss}
C {sg13g2_pr/npn13G2.sym} 410 120 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 390 120 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 430 120 0 1 {name=l17 lab=vss}
N 430 150 430 180 {}
C {sg13g2_pr/rppd.sym} 430 210 0 0 {name=R6 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 430 240 3 0 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 20 -200 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l19 lab=vcas_out}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l20 lab=vss}
N 40 -230 40 -340 {}
N 40 -170 40 -130 {}
C {sg13g2_pr/npn13G2.sym} -220 -200 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -240 -200 0 0 {name=l21 lab=vcas_out}
C {devices/lab_pin.sym} -200 -200 0 1 {name=l22 lab=vss}
N -200 -230 -200 -300 {}
N -200 -170 -200 -130 {}
C {sg13g2_pr/rppd.sym} 1100 -460 0 0 {name=R5 w=4e-6 l=2.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 1100 -600 1100 -490 {}
N 1100 -430 1100 -400 {}
N 1100 -400 1100 -310 {}
C {sg13g2_pr/cap_cpara.sym} 1070 -400 1 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1040 -400 0 0 {name=l23 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 -460 0 0 {name=R4 w=4e-6 l=2.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 1400 -600 1400 -490 {}
N 1400 -430 1400 -400 {}
N 1400 -400 1400 -270 {}
C {sg13g2_pr/cap_cpara.sym} 1430 -400 3 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1460 -400 0 1 {name=l24 lab=vss}
N 960 -310 1020 -310 {}
N 1020 -310 1100 -310 {}
N 1100 -310 1180 -310 {}
N 1180 -310 1700 -310 {}
N 960 -270 1320 -270 {}
N 1320 -270 1400 -270 {}
N 1400 -270 1480 -270 {}
N 1480 -270 1840 -270 {}
N 1020 -230 1020 -310 {}
N 1180 -230 1180 -310 {}
N 1700 -230 1700 -310 {}
N 1320 -230 1320 -270 {}
N 1480 -230 1480 -270 {}
N 1840 -230 1840 -270 {}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l25 lab=inp}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1160 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l27 lab=inp}
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1340 -200 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1360 -200 0 1 {name=l29 lab=inn}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 -200 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l31 lab=inn}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 -200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=l33 lab=do_n}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1860 -200 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1880 -200 0 1 {name=l35 lab=do_p}
C {devices/lab_pin.sym} 1840 -200 0 0 {name=l36 lab=vss}
N 1020 -170 1020 -140 {}
N 1180 -170 1180 -140 {}
N 1020 -140 1100 -140 {}
N 1100 -140 1180 -140 {}
N 1100 -140 1100 -120 {}
C {sg13g2_pr/rppd.sym} 1100 -90 0 0 {name=R1 w=4e-6 l=2.19e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 1320 -170 1320 -140 {}
N 1480 -170 1480 -140 {}
N 1320 -140 1400 -140 {}
N 1400 -140 1480 -140 {}
N 1400 -140 1400 -120 {}
C {sg13g2_pr/rppd.sym} 1400 -90 0 0 {name=R2 w=4e-6 l=2.19e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 1100 -60 1100 -40 {}
N 1400 -60 1400 -40 {}
N 1100 -40 1250 -40 {}
N 1250 -40 1400 -40 {}
N 1250 -40 1250 -20 {}
N 1250 -20 1250 30 {}
C {sg13g2_pr/cap_cpara.sym} 1280 -20 3 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1310 -20 0 1 {name=l37 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1230 60 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=6}
C {devices/lab_pin.sym} 1210 60 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 1250 60 0 1 {name=l39 lab=vss}
N 1250 90 1250 120 {}
C {sg13g2_pr/rppd.sym} 1250 150 0 0 {name=R3 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=6 spiceprefix=X}
C {devices/lab_pin.sym} 1250 180 3 0 {name=l40 lab=vss}
N 1700 -170 1700 -140 {}
N 1840 -170 1840 -140 {}
N 1700 -140 1770 -140 {}
N 1770 -140 1840 -140 {}
N 1770 -140 1770 -120 {}
N 1770 -120 1770 -30 {}
C {sg13g2_pr/cap_cpara.sym} 1740 -120 1 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1710 -120 0 0 {name=l41 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1750 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l42 lab=vcas}
C {devices/lab_pin.sym} 1770 0 0 1 {name=l43 lab=vss}
N 1770 30 1770 60 {}
C {sg13g2_pr/rppd.sym} 2900 -460 0 0 {name=R14 w=4e-6 l=2.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 2900 -600 2900 -490 {}
N 2900 -430 2900 -400 {}
N 2900 -400 2900 -310 {}
C {sg13g2_pr/cap_cpara.sym} 2930 -400 3 0 {name=CW11 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 2960 -400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 2600 -460 0 0 {name=R13 w=4e-6 l=2.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 2600 -600 2600 -490 {}
N 2600 -430 2600 -400 {}
N 2600 -400 2600 -270 {}
C {sg13g2_pr/cap_cpara.sym} 2570 -400 1 0 {name=CW10 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 2540 -400 0 0 {name=l45 lab=vss}
N 2980 -310 3040 -310 {}
N 2900 -310 2980 -310 {}
N 2820 -310 2900 -310 {}
N 2300 -310 2820 -310 {}
N 2680 -270 3040 -270 {}
N 2600 -270 2680 -270 {}
N 2520 -270 2600 -270 {}
N 2160 -270 2520 -270 {}
N 2980 -230 2980 -310 {}
N 2820 -230 2820 -310 {}
N 2300 -230 2300 -310 {}
N 2680 -230 2680 -270 {}
N 2520 -230 2520 -270 {}
N 2160 -230 2160 -270 {}
C {sg13g2_pr/npn13G2.sym} 3000 -200 0 1 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l46 lab=inp}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l47 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2840 -200 0 1 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2860 -200 0 1 {name=l48 lab=inp}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l49 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2660 -200 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2640 -200 0 0 {name=l50 lab=inn}
C {devices/lab_pin.sym} 2680 -200 0 1 {name=l51 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 -200 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l52 lab=inn}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l53 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2320 -200 0 1 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2340 -200 0 1 {name=l54 lab=de_n}
C {devices/lab_pin.sym} 2300 -200 0 0 {name=l55 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2140 -200 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l56 lab=de_p}
C {devices/lab_pin.sym} 2160 -200 0 1 {name=l57 lab=vss}
N 2980 -170 2980 -140 {}
N 2820 -170 2820 -140 {}
N 2900 -140 2980 -140 {}
N 2820 -140 2900 -140 {}
N 2900 -140 2900 -120 {}
C {sg13g2_pr/rppd.sym} 2900 -90 0 0 {name=R10 w=4e-6 l=2.19e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 2680 -170 2680 -140 {}
N 2520 -170 2520 -140 {}
N 2600 -140 2680 -140 {}
N 2520 -140 2600 -140 {}
N 2600 -140 2600 -120 {}
C {sg13g2_pr/rppd.sym} 2600 -90 0 0 {name=R11 w=4e-6 l=2.19e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 2900 -60 2900 -40 {}
N 2600 -60 2600 -40 {}
N 2750 -40 2900 -40 {}
N 2600 -40 2750 -40 {}
N 2750 -40 2750 -20 {}
N 2750 -20 2750 30 {}
C {sg13g2_pr/cap_cpara.sym} 2720 -20 1 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2690 -20 0 0 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2770 60 0 1 {name=Q22 model=npn13G2 spiceprefix=X Nx=6}
C {devices/lab_pin.sym} 2790 60 0 1 {name=l59 lab=vbn}
C {devices/lab_pin.sym} 2750 60 0 0 {name=l60 lab=vss}
N 2750 90 2750 120 {}
C {sg13g2_pr/rppd.sym} 2750 150 0 0 {name=R12 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=6 spiceprefix=X}
C {devices/lab_pin.sym} 2750 180 3 0 {name=l61 lab=vss}
N 2300 -170 2300 -140 {}
N 2160 -170 2160 -140 {}
N 2230 -140 2300 -140 {}
N 2160 -140 2230 -140 {}
N 2230 -140 2230 -120 {}
N 2230 -120 2230 -30 {}
C {sg13g2_pr/cap_cpara.sym} 2260 -120 3 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2290 -120 0 1 {name=l62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2250 0 0 1 {name=Q25 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2270 0 0 1 {name=l63 lab=vcas}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l64 lab=vss}
N 2230 30 2230 60 {}
C {sg13g2_pr/rppd.sym} 3750 -550 0 0 {name=R18 w=10e-6 l=0.88e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 3750 -600 3750 -580 {}
N 3750 -520 3750 -500 {}
N 3750 -500 3820 -500 {}
N 3680 -500 3750 -500 {}
N 3820 -500 3820 -470 {}
N 3680 -500 3680 -470 {}
C {sg13g2_pr/rppd.sym} 3820 -440 0 0 {name=R16 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3680 -440 0 0 {name=R17 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 3820 -410 3820 -380 {}
N 3820 -380 3820 -340 {}
N 3820 -340 3820 -270 {}
N 3820 -270 3820 -230 {}
C {sg13g2_pr/cap_cpara.sym} 3850 -380 3 0 {name=CW12 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 3880 -380 0 1 {name=l65 lab=vss}
N 3680 -410 3680 -380 {}
C {sg13g2_pr/cap_cpara.sym} 3650 -380 1 0 {name=CW13 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 3620 -380 0 0 {name=l66 lab=vss}
N 3680 -380 3680 -300 {}
N 3680 -300 3680 -250 {}
N 3680 -250 3680 -230 {}
N 3820 -340 3960 -340 {}
N 3460 -340 3820 -340 {}
N 3680 -300 4200 -300 {}
N 3320 -300 3680 -300 {}
N 3960 -340 4300 -340 {}
N 4200 -300 4300 -300 {}
C {sg13g2_pr/npn13G2.sym} 3800 -200 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3820 -200 0 1 {name=l67 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3700 -200 0 1 {name=Q31 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3680 -200 0 0 {name=l68 lab=vss}
N 3780 -200 3780 -250 {}
N 3680 -250 3780 -250 {}
N 3720 -200 3720 -270 {}
N 3720 -270 3820 -270 {}
N 3820 -170 3820 -140 {}
N 3680 -170 3680 -140 {}
N 3750 -140 3820 -140 {}
N 3680 -140 3750 -140 {}
N 3750 -140 3750 -120 {}
N 3750 -120 3750 -50 {}
C {sg13g2_pr/cap_cpara.sym} 3780 -120 3 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3810 -120 0 1 {name=l69 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3770 -20 0 1 {name=Q27 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3790 -20 0 1 {name=l70 lab=ckn}
C {devices/lab_pin.sym} 3750 -20 0 0 {name=l71 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3480 -200 0 1 {name=Q30 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3500 -200 0 1 {name=l72 lab=sum_on}
C {devices/lab_pin.sym} 3460 -200 0 0 {name=l73 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3300 -200 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l74 lab=sum_op}
C {devices/lab_pin.sym} 3320 -200 0 1 {name=l75 lab=vss}
N 3460 -230 3460 -340 {}
N 3320 -230 3320 -300 {}
N 3460 -170 3460 -140 {}
N 3320 -170 3320 -140 {}
N 3390 -140 3460 -140 {}
N 3320 -140 3390 -140 {}
N 3390 -140 3390 -120 {}
N 3390 -120 3390 -50 {}
C {sg13g2_pr/cap_cpara.sym} 3360 -120 1 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3330 -120 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3370 -20 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3350 -20 0 0 {name=l77 lab=ckp}
C {devices/lab_pin.sym} 3390 -20 0 1 {name=l78 lab=vss}
N 3750 10 3750 40 {}
N 3390 10 3390 40 {}
N 3570 40 3750 40 {}
N 3390 40 3570 40 {}
N 3570 40 3570 60 {}
N 3570 60 3570 90 {}
C {sg13g2_pr/cap_cpara.sym} 3540 60 1 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3510 60 0 0 {name=l79 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3590 120 0 1 {name=Q28 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 3610 120 0 1 {name=l80 lab=vbn}
C {devices/lab_pin.sym} 3570 120 0 0 {name=l81 lab=vss}
N 3570 150 3570 180 {}
C {sg13g2_pr/rppd.sym} 3570 210 0 0 {name=R15 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 3570 240 3 0 {name=l82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3980 -200 0 1 {name=Q33 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4000 -200 0 1 {name=l83 lab=vcas_out}
C {devices/lab_pin.sym} 3960 -200 0 0 {name=l84 lab=vss}
N 3960 -230 3960 -340 {}
N 3960 -170 3960 -130 {}
C {sg13g2_pr/npn13G2.sym} 4220 -200 0 1 {name=Q34 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4240 -200 0 1 {name=l85 lab=vcas_out}
C {devices/lab_pin.sym} 4200 -200 0 0 {name=l86 lab=vss}
N 4200 -230 4200 -300 {}
N 4200 -170 4200 -130 {}
