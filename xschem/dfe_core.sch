v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {EVEN DATA LATCH} 100 -700 0 0 0.4 0.4 {}
T {TRIM} -340 -700 0 0 0.4 0.4 {}
T {EVEN SUMMER} 1760 -700 0 0 0.4 0.4 {}
T {H1 TAP} 2560 -700 0 0 0.4 0.4 {}
T {H1 TAP} 3640 -700 0 0 0.4 0.4 {}
T {ODD SUMMER} 4500 -700 0 0 0.4 0.4 {}
T {ODD DATA LATCH} 5340 -700 0 0 0.4 0.4 {}
T {TRIM} 6820 -700 0 0 0.4 0.4 {}
T {R9 sets the output CM near VCC - 0.2 V} 420 -570 0 0 0.2 0.2 {}
T {R18 sets the output CM near VCC - 0.2 V} 5850 -570 0 0 0.2 0.2 {}
T {base near 0.74 VCC keeps
Vce under 1.6 V} -340 0 0 0 0.2 0.2 {}
T {base near 0.74 VCC keeps
Vce under 1.6 V} 6900 0 0 0 0.2 0.2 {}
T {hold, track and clock pairs at two units a side, laid out ABBA as
Q15 Q14 Q36 Q35, Q13 Q12 Q38 Q37 and Q10 Q9 Q40 Q39} 100 180 0 0 0.2 0.2 {}
T {the tail current is unchanged, so a switched unit carries 1.25 mA
and its fT is about 8% below that of a 2.5 mA device} 100 240 0 0 0.2 0.2 {}
T {hold, track and clock pairs at two units a side, laid out ABBA as
Q32 Q31 Q44 Q43, Q30 Q29 Q46 Q45 and Q27 Q26 Q48 Q47} 5500 180 0 0 0.2 0.2 {}
T {the tail current is unchanged, so a switched unit carries 1.25 mA
and its fT is about 8% below that of a 2.5 mA device} 5500 240 0 0 0.2 0.2 {}
T {two devices a side halve the Vbe mismatch,
laid out ABBA as Q1 Q4 Q2 Q3} 1760 200 0 0 0.2 0.2 {}
T {R1 R2 set the gain near 0.8, one tail so
tail mismatch is common mode} 1760 250 0 0 0.2 0.2 {}
T {two devices a side halve the Vbe mismatch,
laid out ABBA as Q18 Q21 Q19 Q20} 4500 200 0 0 0.2 0.2 {}
T {R10 R11 set the gain near 0.8, one tail so
tail mismatch is common mode} 4500 250 0 0 0.2 0.2 {}
T {two units a side to match the
latch, laid out ABBA as Q7 Q6 Q42 Q41} 2960 -100 0 0 0.2 0.2 {}
T {two units a side to match the
latch, laid out ABBA as Q24 Q23 Q50 Q49} 3650 -100 0 0 0.2 0.2 {}
T {Q8 cascode keeps the DAC
under 1.32 V} 2640 120 0 0 0.2 0.2 {}
T {Q25 cascode keeps the DAC
under 1.32 V} 4040 120 0 0 0.2 0.2 {}
T {H1 ROUTES} 3120 240 0 0 0.4 0.4 {}
T {wire estimates for 110 um of Metal3
over the other latch, 20 ohm and 16 fF} 3120 280 0 0 0.2 0.2 {}
T {every wire estimate in the cell scales with
wire_scale, which rx_dfe passes down} 3120 900 0 0 0.2 0.2 {}
T {DUMMIES} 100 340 0 0 0.4 0.4 {}
T {ends of the summer row (Q51 Q52), latch row (Q53 Q54)
and clock row (Q55 Q56), every terminal on vss} 100 520 0 0 0.2 0.2 {}
T {DUMMIES} 5300 340 0 0 0.4 0.4 {}
T {ends of the summer row (Q57 Q58), latch row (Q59 Q60)
and clock row (Q61 Q62), every terminal on vss} 5300 520 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} 100 580 0 0 0.4 0.4 {}
T {summer outputs 30 fF, latch output buses along the latch row 10 fF,
emitter and tail nodes 3 to 5 fF} 100 620 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} 5300 580 0 0 0.4 0.4 {}
T {summer outputs 30 fF, latch output buses along the latch row 10 fF,
emitter and tail nodes 3 to 5 fF} 5300 620 0 0 0.2 0.2 {}
C {devices/ipin.sym} -500 100 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -500 140 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -500 180 0 0 {name=p3 lab=ckp}
C {devices/ipin.sym} -500 220 0 0 {name=p4 lab=ckn}
C {devices/opin.sym} -400 -340 0 1 {name=p5 lab=de_p}
C {devices/opin.sym} -400 -300 0 1 {name=p6 lab=de_n}
C {devices/opin.sym} 7200 -340 0 0 {name=p7 lab=do_p}
C {devices/opin.sym} 7200 -300 0 0 {name=p8 lab=do_n}
C {devices/opin.sym} 1760 -270 0 1 {name=p9 lab=sum_ep}
C {devices/opin.sym} 1760 -310 0 1 {name=p10 lab=sum_en}
C {devices/opin.sym} 5040 -270 0 0 {name=p11 lab=sum_op}
C {devices/opin.sym} 5040 -310 0 0 {name=p12 lab=sum_on}
C {devices/iopin.sym} 2880 60 1 0 {name=p13 lab=ih1_e}
C {devices/iopin.sym} 3920 60 1 0 {name=p14 lab=ih1_o}
C {devices/iopin.sym} -40 -130 1 0 {name=p15 lab=itr_dep}
C {devices/iopin.sym} -280 -130 1 0 {name=p16 lab=itr_den}
C {devices/iopin.sym} 6840 -130 1 0 {name=p17 lab=itr_dop}
C {devices/iopin.sym} 7080 -130 1 0 {name=p18 lab=itr_don}
C {devices/ipin.sym} -500 260 0 0 {name=p19 lab=vcas}
C {devices/ipin.sym} -500 300 0 0 {name=p20 lab=vcas_out}
C {devices/ipin.sym} -500 340 0 0 {name=p21 lab=vbn}
C {devices/iopin.sym} -400 -600 0 1 {name=p22 lab=vcc}
C {devices/iopin.sym} -500 420 0 1 {name=p23 lab=vss}
N -400 -600 700 -600 {}
N 700 -600 1900 -600 {}
N 1900 -600 2200 -600 {}
N 2200 -600 4600 -600 {}
N 4600 -600 4900 -600 {}
N 4900 -600 6100 -600 {}
C {sg13g2_pr/rppd.sym} 700 -550 0 0 {name=R9 w=10e-6 l=0.88e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 700 -600 700 -580 {}
N 700 -520 700 -500 {}
N 600 -500 700 -500 {}
N 700 -500 800 -500 {}
N 600 -500 600 -470 {}
N 800 -500 800 -470 {}
C {devices/lab_wire.sym} 700 -500 0 0 {name=l1 lab=top_e}
C {sg13g2_pr/rppd.sym} 600 -440 0 1 {name=R7 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 800 -440 0 0 {name=R8 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 600 -410 600 -340 {}
N 800 -410 800 -300 {}
N -400 -340 -40 -340 {}
N -40 -340 120 -340 {}
N 120 -340 280 -340 {}
N 280 -340 600 -340 {}
N 600 -340 860 -340 {}
N 860 -340 1060 -340 {}
N -400 -300 -280 -300 {}
N -280 -300 480 -300 {}
N 480 -300 640 -300 {}
N 640 -300 800 -300 {}
N 800 -300 1220 -300 {}
N 1220 -300 1420 -300 {}
C {sg13g2_pr/npn13G2.sym} 140 -200 0 1 {name=Q35 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 160 -200 0 1 {name=l3 lab=de_n}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 1 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l5 lab=de_n}
C {sg13g2_pr/npn13G2.sym} 460 -200 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l6 lab=de_p}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 620 -200 0 0 {name=Q36 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l8 lab=de_p}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l9 lab=vss}
N 120 -230 120 -340 {}
N 280 -230 280 -340 {}
N 480 -230 480 -300 {}
N 640 -230 640 -300 {}
N 120 -170 120 -140 {}
N 280 -170 280 -140 {}
N 480 -170 480 -140 {}
N 640 -170 640 -140 {}
N 120 -140 280 -140 {}
N 280 -140 380 -140 {}
N 380 -140 480 -140 {}
N 480 -140 640 -140 {}
C {devices/lab_wire.sym} 380 -140 0 0 {name=l10 lab=lh_e}
N 380 -140 380 -80 {}
N 320 -80 380 -80 {}
N 380 -80 480 -80 {}
N 320 -80 320 -50 {}
N 480 -80 480 -50 {}
C {sg13g2_pr/npn13G2.sym} 300 -20 0 0 {name=Q39 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l11 lab=ckp}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 -20 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 440 -20 0 0 {name=l13 lab=ckp}
C {devices/lab_pin.sym} 480 -20 0 1 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 -200 0 0 {name=Q37 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l15 lab=sum_en}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 -200 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l17 lab=sum_en}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1240 -200 0 1 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l20 lab=sum_ep}
C {sg13g2_pr/npn13G2.sym} 1440 -200 0 1 {name=Q38 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1460 -200 0 1 {name=l22 lab=sum_ep}
N 860 -230 860 -340 {}
N 1060 -230 1060 -340 {}
N 1220 -230 1220 -300 {}
N 1420 -230 1420 -300 {}
N 860 -170 860 -140 {}
N 1060 -170 1060 -140 {}
N 1220 -170 1220 -140 {}
N 1420 -170 1420 -140 {}
N 860 -140 1060 -140 {}
N 1060 -140 1140 -140 {}
N 1140 -140 1220 -140 {}
N 1220 -140 1420 -140 {}
C {devices/lab_wire.sym} 1140 -140 0 0 {name=l23 lab=lt_e}
N 1140 -140 1140 -80 {}
N 1040 -80 1140 -80 {}
N 1140 -80 1240 -80 {}
N 1040 -80 1040 -50 {}
N 1240 -80 1240 -50 {}
C {sg13g2_pr/npn13G2.sym} 1060 -20 0 1 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1040 -20 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1080 -20 0 1 {name=l25 lab=ckn}
C {sg13g2_pr/npn13G2.sym} 1260 -20 0 1 {name=Q40 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1240 -20 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=l27 lab=ckn}
N 320 10 320 40 {}
N 480 10 480 40 {}
N 1040 10 1040 40 {}
N 1240 10 1240 40 {}
N 320 40 480 40 {}
N 480 40 720 40 {}
N 720 40 1040 40 {}
N 1040 40 1240 40 {}
C {devices/lab_wire.sym} 720 40 0 0 {name=l28 lab=lc_e}
N 720 40 720 90 {}
C {sg13g2_pr/npn13G2.sym} 700 120 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 680 120 0 0 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 720 120 0 1 {name=l30 lab=vss}
N 720 150 720 180 {}
C {devices/lab_wire.sym} 720 180 0 0 {name=l31 lab=te_le}
C {sg13g2_pr/rppd.sym} 720 210 0 0 {name=R6 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 720 240 3 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} -60 -200 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l33 lab=vcas_out}
C {devices/lab_pin.sym} -40 -200 0 1 {name=l34 lab=vss}
N -40 -230 -40 -340 {}
N -40 -170 -40 -130 {}
C {sg13g2_pr/npn13G2.sym} -300 -200 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l35 lab=vcas_out}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l36 lab=vss}
N -280 -230 -280 -300 {}
N -280 -170 -280 -130 {}
C {sg13g2_pr/rppd.sym} 1900 -460 0 1 {name=R5 w=4e-6 l=2.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 1900 -600 1900 -490 {}
N 1900 -430 1900 -310 {}
C {sg13g2_pr/rppd.sym} 2200 -460 0 0 {name=R4 w=4e-6 l=2.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 2200 -600 2200 -490 {}
N 2200 -430 2200 -270 {}
N 1760 -310 1820 -310 {}
N 1820 -310 1900 -310 {}
N 1900 -310 1980 -310 {}
N 1980 -310 2580 -310 {}
N 2580 -310 2820 -310 {}
N 1760 -270 2120 -270 {}
N 2120 -270 2200 -270 {}
N 2200 -270 2280 -270 {}
N 2280 -270 2940 -270 {}
N 2940 -270 3180 -270 {}
N 1820 -230 1820 -310 {}
N 1980 -230 1980 -310 {}
N 2120 -230 2120 -270 {}
N 2280 -230 2280 -270 {}
C {sg13g2_pr/npn13G2.sym} 1800 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l37 lab=inp}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1940 -200 0 0 {name=l39 lab=inp}
C {devices/lab_pin.sym} 1980 -200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2140 -200 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2160 -200 0 1 {name=l41 lab=inn}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2300 -200 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l43 lab=inn}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l44 lab=vss}
N 1820 -170 1820 -140 {}
N 1980 -170 1980 -140 {}
N 1820 -140 1900 -140 {}
N 1900 -140 1980 -140 {}
N 1900 -140 1900 -120 {}
C {devices/lab_wire.sym} 1900 -140 0 0 {name=l45 lab=se_ea}
C {sg13g2_pr/rppd.sym} 1900 -90 0 1 {name=R1 w=4e-6 l=2.19e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 2120 -170 2120 -140 {}
N 2280 -170 2280 -140 {}
N 2120 -140 2200 -140 {}
N 2200 -140 2280 -140 {}
N 2200 -140 2200 -120 {}
C {devices/lab_wire.sym} 2200 -140 0 0 {name=l46 lab=se_eb}
C {sg13g2_pr/rppd.sym} 2200 -90 0 0 {name=R2 w=4e-6 l=2.19e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 1900 -60 1900 -40 {}
N 2200 -60 2200 -40 {}
N 1900 -40 2050 -40 {}
N 2050 -40 2200 -40 {}
N 2050 -40 2050 30 {}
C {devices/lab_wire.sym} 2050 -40 0 0 {name=l47 lab=st_e}
C {sg13g2_pr/npn13G2.sym} 2030 60 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=6}
C {devices/lab_pin.sym} 2010 60 0 0 {name=l48 lab=vbn}
C {devices/lab_pin.sym} 2050 60 0 1 {name=l49 lab=vss}
N 2050 90 2050 120 {}
C {devices/lab_wire.sym} 2050 120 0 0 {name=l50 lab=te_se}
C {sg13g2_pr/rppd.sym} 2050 150 0 0 {name=R3 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=6 spiceprefix=X}
C {devices/lab_pin.sym} 2050 180 3 0 {name=l51 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2560 -200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2540 -200 0 0 {name=l52 lab=do_n_far}
C {devices/lab_pin.sym} 2580 -200 0 1 {name=l53 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 -200 0 0 {name=Q41 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l54 lab=do_n_far}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l55 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2960 -200 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2940 -200 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 2980 -200 0 1 {name=l57 lab=do_p_far}
C {sg13g2_pr/npn13G2.sym} 3200 -200 0 1 {name=Q42 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l59 lab=do_p_far}
N 2580 -230 2580 -310 {}
N 2820 -230 2820 -310 {}
N 2940 -230 2940 -270 {}
N 3180 -230 3180 -270 {}
N 2580 -170 2580 -140 {}
N 2820 -170 2820 -140 {}
N 2940 -170 2940 -140 {}
N 3180 -170 3180 -140 {}
N 2580 -140 2820 -140 {}
N 2820 -140 2880 -140 {}
N 2880 -140 2940 -140 {}
N 2940 -140 3180 -140 {}
C {devices/lab_wire.sym} 2880 -140 0 0 {name=l60 lab=h1_e}
N 2880 -140 2880 -30 {}
C {sg13g2_pr/npn13G2.sym} 2860 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2840 0 0 0 {name=l61 lab=vcas}
C {devices/lab_pin.sym} 2880 0 0 1 {name=l62 lab=vss}
N 2880 30 2880 60 {}
C {devices/lab_pin.sym} 3160 340 0 0 {name=l63 lab=de_p}
N 3160 340 3220 340 {}
C {sg13g2_pr/cap_cpara.sym} 3220 370 0 0 {name=CW19 model=cparasitic C=\{8f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 3220 400 3 0 {name=l64 lab=vss}
N 3220 340 3320 340 {}
C {devices/res.sym} 3350 340 3 0 {name=RW1 value=\{20*wire_scale\} m=1}
N 3380 340 3480 340 {}
C {sg13g2_pr/cap_cpara.sym} 3480 370 0 0 {name=CW20 model=cparasitic C=\{8f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 3480 400 3 0 {name=l65 lab=vss}
N 3480 340 3540 340 {}
C {devices/lab_pin.sym} 3540 340 0 1 {name=l66 lab=de_p_far}
C {devices/lab_pin.sym} 3160 460 0 0 {name=l67 lab=de_n}
N 3160 460 3220 460 {}
C {sg13g2_pr/cap_cpara.sym} 3220 490 0 0 {name=CW21 model=cparasitic C=\{8f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 3220 520 3 0 {name=l68 lab=vss}
N 3220 460 3320 460 {}
C {devices/res.sym} 3350 460 3 0 {name=RW2 value=\{20*wire_scale\} m=1}
N 3380 460 3480 460 {}
C {sg13g2_pr/cap_cpara.sym} 3480 490 0 0 {name=CW22 model=cparasitic C=\{8f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 3480 520 3 0 {name=l69 lab=vss}
N 3480 460 3540 460 {}
C {devices/lab_pin.sym} 3540 460 0 1 {name=l70 lab=de_n_far}
C {devices/lab_pin.sym} 3160 580 0 0 {name=l71 lab=do_p}
N 3160 580 3220 580 {}
C {sg13g2_pr/cap_cpara.sym} 3220 610 0 0 {name=CW23 model=cparasitic C=\{8f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 3220 640 3 0 {name=l72 lab=vss}
N 3220 580 3320 580 {}
C {devices/res.sym} 3350 580 3 0 {name=RW3 value=\{20*wire_scale\} m=1}
N 3380 580 3480 580 {}
C {sg13g2_pr/cap_cpara.sym} 3480 610 0 0 {name=CW24 model=cparasitic C=\{8f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 3480 640 3 0 {name=l73 lab=vss}
N 3480 580 3540 580 {}
C {devices/lab_pin.sym} 3540 580 0 1 {name=l74 lab=do_p_far}
C {devices/lab_pin.sym} 3160 700 0 0 {name=l75 lab=do_n}
N 3160 700 3220 700 {}
C {sg13g2_pr/cap_cpara.sym} 3220 730 0 0 {name=CW25 model=cparasitic C=\{8f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 3220 760 3 0 {name=l76 lab=vss}
N 3220 700 3320 700 {}
C {devices/res.sym} 3350 700 3 0 {name=RW4 value=\{20*wire_scale\} m=1}
N 3380 700 3480 700 {}
C {sg13g2_pr/cap_cpara.sym} 3480 730 0 0 {name=CW26 model=cparasitic C=\{8f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 3480 760 3 0 {name=l77 lab=vss}
N 3480 700 3540 700 {}
C {devices/lab_pin.sym} 3540 700 0 1 {name=l78 lab=do_n_far}
C {devices/code_shown.sym} 3120 860 0 0 {name=s1 only_toplevel=false value=".param wire_scale=1"}
C {sg13g2_pr/rppd.sym} 4900 -460 0 0 {name=R14 w=4e-6 l=2.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 4900 -600 4900 -490 {}
N 4900 -430 4900 -310 {}
C {sg13g2_pr/rppd.sym} 4600 -460 0 1 {name=R13 w=4e-6 l=2.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 4600 -600 4600 -490 {}
N 4600 -430 4600 -270 {}
N 4980 -310 5040 -310 {}
N 4900 -310 4980 -310 {}
N 4820 -310 4900 -310 {}
N 4220 -310 4820 -310 {}
N 3980 -310 4220 -310 {}
N 4680 -270 5040 -270 {}
N 4600 -270 4680 -270 {}
N 4520 -270 4600 -270 {}
N 3860 -270 4520 -270 {}
N 3620 -270 3860 -270 {}
N 4980 -230 4980 -310 {}
N 4820 -230 4820 -310 {}
N 4680 -230 4680 -270 {}
N 4520 -230 4520 -270 {}
C {sg13g2_pr/npn13G2.sym} 5000 -200 0 1 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5020 -200 0 1 {name=l79 lab=inp}
C {devices/lab_pin.sym} 4980 -200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4840 -200 0 1 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4860 -200 0 1 {name=l81 lab=inp}
C {devices/lab_pin.sym} 4820 -200 0 0 {name=l82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4660 -200 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4640 -200 0 0 {name=l83 lab=inn}
C {devices/lab_pin.sym} 4680 -200 0 1 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4500 -200 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4480 -200 0 0 {name=l85 lab=inn}
C {devices/lab_pin.sym} 4520 -200 0 1 {name=l86 lab=vss}
N 4980 -170 4980 -140 {}
N 4820 -170 4820 -140 {}
N 4900 -140 4980 -140 {}
N 4820 -140 4900 -140 {}
N 4900 -140 4900 -120 {}
C {devices/lab_wire.sym} 4900 -140 0 0 {name=l87 lab=se_oa}
C {sg13g2_pr/rppd.sym} 4900 -90 0 0 {name=R10 w=4e-6 l=2.19e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 4680 -170 4680 -140 {}
N 4520 -170 4520 -140 {}
N 4600 -140 4680 -140 {}
N 4520 -140 4600 -140 {}
N 4600 -140 4600 -120 {}
C {devices/lab_wire.sym} 4600 -140 0 0 {name=l88 lab=se_ob}
C {sg13g2_pr/rppd.sym} 4600 -90 0 1 {name=R11 w=4e-6 l=2.19e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 4900 -60 4900 -40 {}
N 4600 -60 4600 -40 {}
N 4750 -40 4900 -40 {}
N 4600 -40 4750 -40 {}
N 4750 -40 4750 30 {}
C {devices/lab_wire.sym} 4750 -40 0 0 {name=l89 lab=st_o}
C {sg13g2_pr/npn13G2.sym} 4770 60 0 1 {name=Q22 model=npn13G2 spiceprefix=X Nx=6}
C {devices/lab_pin.sym} 4790 60 0 1 {name=l90 lab=vbn}
C {devices/lab_pin.sym} 4750 60 0 0 {name=l91 lab=vss}
N 4750 90 4750 120 {}
C {devices/lab_wire.sym} 4750 120 0 0 {name=l92 lab=te_so}
C {sg13g2_pr/rppd.sym} 4750 150 0 0 {name=R12 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=6 spiceprefix=X}
C {devices/lab_pin.sym} 4750 180 3 0 {name=l93 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4240 -200 0 1 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4260 -200 0 1 {name=l94 lab=de_n_far}
C {devices/lab_pin.sym} 4220 -200 0 0 {name=l95 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4000 -200 0 1 {name=Q49 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4020 -200 0 1 {name=l96 lab=de_n_far}
C {devices/lab_pin.sym} 3980 -200 0 0 {name=l97 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3840 -200 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3860 -200 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 3820 -200 0 0 {name=l99 lab=de_p_far}
C {sg13g2_pr/npn13G2.sym} 3600 -200 0 0 {name=Q50 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l101 lab=de_p_far}
N 4220 -230 4220 -310 {}
N 3980 -230 3980 -310 {}
N 3860 -230 3860 -270 {}
N 3620 -230 3620 -270 {}
N 4220 -170 4220 -140 {}
N 3980 -170 3980 -140 {}
N 3860 -170 3860 -140 {}
N 3620 -170 3620 -140 {}
N 3980 -140 4220 -140 {}
N 3920 -140 3980 -140 {}
N 3860 -140 3920 -140 {}
N 3620 -140 3860 -140 {}
C {devices/lab_wire.sym} 3920 -140 0 0 {name=l102 lab=h1_o}
N 3920 -140 3920 -30 {}
C {sg13g2_pr/npn13G2.sym} 3940 0 0 1 {name=Q25 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3960 0 0 1 {name=l103 lab=vcas}
C {devices/lab_pin.sym} 3920 0 0 0 {name=l104 lab=vss}
N 3920 30 3920 60 {}
C {sg13g2_pr/rppd.sym} 6100 -550 0 0 {name=R18 w=10e-6 l=0.88e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 6100 -600 6100 -580 {}
N 6100 -520 6100 -500 {}
N 6100 -500 6200 -500 {}
N 6000 -500 6100 -500 {}
N 6200 -500 6200 -470 {}
N 6000 -500 6000 -470 {}
C {devices/lab_wire.sym} 6100 -500 0 0 {name=l105 lab=top_o}
C {sg13g2_pr/rppd.sym} 6200 -440 0 0 {name=R16 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6000 -440 0 1 {name=R17 w=4e-6 l=1.27e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 6200 -410 6200 -340 {}
N 6000 -410 6000 -300 {}
N 6840 -340 7200 -340 {}
N 6680 -340 6840 -340 {}
N 6520 -340 6680 -340 {}
N 6200 -340 6520 -340 {}
N 5940 -340 6200 -340 {}
N 5740 -340 5940 -340 {}
N 7080 -300 7200 -300 {}
N 6320 -300 7080 -300 {}
N 6160 -300 6320 -300 {}
N 6000 -300 6160 -300 {}
N 5580 -300 6000 -300 {}
N 5380 -300 5580 -300 {}
C {sg13g2_pr/npn13G2.sym} 6660 -200 0 0 {name=Q43 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 6680 -200 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 6640 -200 0 0 {name=l107 lab=do_n}
C {sg13g2_pr/npn13G2.sym} 6500 -200 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 6520 -200 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 6480 -200 0 0 {name=l109 lab=do_n}
C {sg13g2_pr/npn13G2.sym} 6340 -200 0 1 {name=Q31 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 6360 -200 0 1 {name=l110 lab=do_p}
C {devices/lab_pin.sym} 6320 -200 0 0 {name=l111 lab=vss}
C {sg13g2_pr/npn13G2.sym} 6180 -200 0 1 {name=Q44 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 6200 -200 0 1 {name=l112 lab=do_p}
C {devices/lab_pin.sym} 6160 -200 0 0 {name=l113 lab=vss}
N 6680 -230 6680 -340 {}
N 6520 -230 6520 -340 {}
N 6320 -230 6320 -300 {}
N 6160 -230 6160 -300 {}
N 6680 -170 6680 -140 {}
N 6520 -170 6520 -140 {}
N 6320 -170 6320 -140 {}
N 6160 -170 6160 -140 {}
N 6520 -140 6680 -140 {}
N 6420 -140 6520 -140 {}
N 6320 -140 6420 -140 {}
N 6160 -140 6320 -140 {}
C {devices/lab_wire.sym} 6420 -140 0 0 {name=l114 lab=lh_o}
N 6420 -140 6420 -80 {}
N 6420 -80 6480 -80 {}
N 6320 -80 6420 -80 {}
N 6480 -80 6480 -50 {}
N 6320 -80 6320 -50 {}
C {sg13g2_pr/npn13G2.sym} 6500 -20 0 1 {name=Q47 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 6520 -20 0 1 {name=l115 lab=ckn}
C {devices/lab_pin.sym} 6480 -20 0 0 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 6340 -20 0 1 {name=Q27 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 6360 -20 0 1 {name=l117 lab=ckn}
C {devices/lab_pin.sym} 6320 -20 0 0 {name=l118 lab=vss}
C {sg13g2_pr/npn13G2.sym} 5960 -200 0 1 {name=Q45 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5980 -200 0 1 {name=l119 lab=sum_on}
C {devices/lab_pin.sym} 5940 -200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 5760 -200 0 1 {name=Q30 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5780 -200 0 1 {name=l121 lab=sum_on}
C {devices/lab_pin.sym} 5740 -200 0 0 {name=l122 lab=vss}
C {sg13g2_pr/npn13G2.sym} 5560 -200 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5580 -200 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 5540 -200 0 0 {name=l124 lab=sum_op}
C {sg13g2_pr/npn13G2.sym} 5360 -200 0 0 {name=Q46 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5380 -200 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 5340 -200 0 0 {name=l126 lab=sum_op}
N 5940 -230 5940 -340 {}
N 5740 -230 5740 -340 {}
N 5580 -230 5580 -300 {}
N 5380 -230 5380 -300 {}
N 5940 -170 5940 -140 {}
N 5740 -170 5740 -140 {}
N 5580 -170 5580 -140 {}
N 5380 -170 5380 -140 {}
N 5740 -140 5940 -140 {}
N 5660 -140 5740 -140 {}
N 5580 -140 5660 -140 {}
N 5380 -140 5580 -140 {}
C {devices/lab_wire.sym} 5660 -140 0 0 {name=l127 lab=lt_o}
N 5660 -140 5660 -80 {}
N 5660 -80 5760 -80 {}
N 5560 -80 5660 -80 {}
N 5760 -80 5760 -50 {}
N 5560 -80 5560 -50 {}
C {sg13g2_pr/npn13G2.sym} 5740 -20 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5760 -20 0 1 {name=l128 lab=vss}
C {devices/lab_pin.sym} 5720 -20 0 0 {name=l129 lab=ckp}
C {sg13g2_pr/npn13G2.sym} 5540 -20 0 0 {name=Q48 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5560 -20 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 5520 -20 0 0 {name=l131 lab=ckp}
N 6480 10 6480 40 {}
N 6320 10 6320 40 {}
N 5760 10 5760 40 {}
N 5560 10 5560 40 {}
N 6320 40 6480 40 {}
N 6080 40 6320 40 {}
N 5760 40 6080 40 {}
N 5560 40 5760 40 {}
C {devices/lab_wire.sym} 6080 40 0 0 {name=l132 lab=lc_o}
N 6080 40 6080 90 {}
C {sg13g2_pr/npn13G2.sym} 6100 120 0 1 {name=Q28 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 6120 120 0 1 {name=l133 lab=vbn}
C {devices/lab_pin.sym} 6080 120 0 0 {name=l134 lab=vss}
N 6080 150 6080 180 {}
C {devices/lab_wire.sym} 6080 180 0 0 {name=l135 lab=te_lo}
C {sg13g2_pr/rppd.sym} 6080 210 0 0 {name=R15 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 6080 240 3 0 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 6860 -200 0 1 {name=Q33 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 6880 -200 0 1 {name=l137 lab=vcas_out}
C {devices/lab_pin.sym} 6840 -200 0 0 {name=l138 lab=vss}
N 6840 -230 6840 -340 {}
N 6840 -170 6840 -130 {}
C {sg13g2_pr/npn13G2.sym} 7100 -200 0 1 {name=Q34 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 7120 -200 0 1 {name=l139 lab=vcas_out}
C {devices/lab_pin.sym} 7080 -200 0 0 {name=l140 lab=vss}
N 7080 -230 7080 -300 {}
N 7080 -170 7080 -130 {}
C {sg13g2_pr/npn13G2.sym} 140 420 0 0 {name=Q51 model=npn13G2 spiceprefix=X Nx=1}
N 160 390 160 420 {}
N 160 420 160 450 {}
N 160 450 160 480 {}
N 120 420 120 480 {}
N 120 480 140 480 {}
N 140 480 160 480 {}
C {devices/lab_pin.sym} 140 480 3 0 {name=l141 lab=vss}
C {sg13g2_pr/npn13G2.sym} 340 420 0 0 {name=Q52 model=npn13G2 spiceprefix=X Nx=1}
N 360 390 360 420 {}
N 360 420 360 450 {}
N 360 450 360 480 {}
N 320 420 320 480 {}
N 320 480 340 480 {}
N 340 480 360 480 {}
C {devices/lab_pin.sym} 340 480 3 0 {name=l142 lab=vss}
C {sg13g2_pr/npn13G2.sym} 540 420 0 0 {name=Q53 model=npn13G2 spiceprefix=X Nx=1}
N 560 390 560 420 {}
N 560 420 560 450 {}
N 560 450 560 480 {}
N 520 420 520 480 {}
N 520 480 540 480 {}
N 540 480 560 480 {}
C {devices/lab_pin.sym} 540 480 3 0 {name=l143 lab=vss}
C {sg13g2_pr/npn13G2.sym} 740 420 0 0 {name=Q54 model=npn13G2 spiceprefix=X Nx=1}
N 760 390 760 420 {}
N 760 420 760 450 {}
N 760 450 760 480 {}
N 720 420 720 480 {}
N 720 480 740 480 {}
N 740 480 760 480 {}
C {devices/lab_pin.sym} 740 480 3 0 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 940 420 0 0 {name=Q55 model=npn13G2 spiceprefix=X Nx=1}
N 960 390 960 420 {}
N 960 420 960 450 {}
N 960 450 960 480 {}
N 920 420 920 480 {}
N 920 480 940 480 {}
N 940 480 960 480 {}
C {devices/lab_pin.sym} 940 480 3 0 {name=l145 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1140 420 0 0 {name=Q56 model=npn13G2 spiceprefix=X Nx=1}
N 1160 390 1160 420 {}
N 1160 420 1160 450 {}
N 1160 450 1160 480 {}
N 1120 420 1120 480 {}
N 1120 480 1140 480 {}
N 1140 480 1160 480 {}
C {devices/lab_pin.sym} 1140 480 3 0 {name=l146 lab=vss}
C {sg13g2_pr/npn13G2.sym} 5340 420 0 0 {name=Q57 model=npn13G2 spiceprefix=X Nx=1}
N 5360 390 5360 420 {}
N 5360 420 5360 450 {}
N 5360 450 5360 480 {}
N 5320 420 5320 480 {}
N 5320 480 5340 480 {}
N 5340 480 5360 480 {}
C {devices/lab_pin.sym} 5340 480 3 0 {name=l147 lab=vss}
C {sg13g2_pr/npn13G2.sym} 5540 420 0 0 {name=Q58 model=npn13G2 spiceprefix=X Nx=1}
N 5560 390 5560 420 {}
N 5560 420 5560 450 {}
N 5560 450 5560 480 {}
N 5520 420 5520 480 {}
N 5520 480 5540 480 {}
N 5540 480 5560 480 {}
C {devices/lab_pin.sym} 5540 480 3 0 {name=l148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 5740 420 0 0 {name=Q59 model=npn13G2 spiceprefix=X Nx=1}
N 5760 390 5760 420 {}
N 5760 420 5760 450 {}
N 5760 450 5760 480 {}
N 5720 420 5720 480 {}
N 5720 480 5740 480 {}
N 5740 480 5760 480 {}
C {devices/lab_pin.sym} 5740 480 3 0 {name=l149 lab=vss}
C {sg13g2_pr/npn13G2.sym} 5940 420 0 0 {name=Q60 model=npn13G2 spiceprefix=X Nx=1}
N 5960 390 5960 420 {}
N 5960 420 5960 450 {}
N 5960 450 5960 480 {}
N 5920 420 5920 480 {}
N 5920 480 5940 480 {}
N 5940 480 5960 480 {}
C {devices/lab_pin.sym} 5940 480 3 0 {name=l150 lab=vss}
C {sg13g2_pr/npn13G2.sym} 6140 420 0 0 {name=Q61 model=npn13G2 spiceprefix=X Nx=1}
N 6160 390 6160 420 {}
N 6160 420 6160 450 {}
N 6160 450 6160 480 {}
N 6120 420 6120 480 {}
N 6120 480 6140 480 {}
N 6140 480 6160 480 {}
C {devices/lab_pin.sym} 6140 480 3 0 {name=l151 lab=vss}
C {sg13g2_pr/npn13G2.sym} 6340 420 0 0 {name=Q62 model=npn13G2 spiceprefix=X Nx=1}
N 6360 390 6360 420 {}
N 6360 420 6360 450 {}
N 6360 450 6360 480 {}
N 6320 420 6320 480 {}
N 6320 480 6340 480 {}
N 6340 480 6360 480 {}
C {devices/lab_pin.sym} 6340 480 3 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 140 800 0 0 {name=CW1 model=cparasitic C=\{30f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 140 770 1 0 {name=l153 lab=sum_ep}
C {devices/lab_pin.sym} 140 830 3 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 340 800 0 0 {name=CW2 model=cparasitic C=\{30f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 340 770 1 0 {name=l155 lab=sum_en}
C {devices/lab_pin.sym} 340 830 3 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 800 0 0 {name=CW3 model=cparasitic C=\{10f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 540 770 1 0 {name=l157 lab=de_p}
C {devices/lab_pin.sym} 540 830 3 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 800 0 0 {name=CW4 model=cparasitic C=\{10f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 740 770 1 0 {name=l159 lab=de_n}
C {devices/lab_pin.sym} 740 830 3 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 800 0 0 {name=CW5 model=cparasitic C=\{5f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 940 770 1 0 {name=l161 lab=h1_e}
C {devices/lab_pin.sym} 940 830 3 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 800 0 0 {name=CW6 model=cparasitic C=\{3f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 1140 770 1 0 {name=l163 lab=lt_e}
C {devices/lab_pin.sym} 1140 830 3 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 800 0 0 {name=CW7 model=cparasitic C=\{3f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 1340 770 1 0 {name=l165 lab=lh_e}
C {devices/lab_pin.sym} 1340 830 3 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 800 0 0 {name=CW8 model=cparasitic C=\{3f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 1540 770 1 0 {name=l167 lab=lc_e}
C {devices/lab_pin.sym} 1540 830 3 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1740 800 0 0 {name=CW9 model=cparasitic C=\{3f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 1740 770 1 0 {name=l169 lab=st_e}
C {devices/lab_pin.sym} 1740 830 3 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5340 800 0 0 {name=CW10 model=cparasitic C=\{30f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 5340 770 1 0 {name=l171 lab=sum_op}
C {devices/lab_pin.sym} 5340 830 3 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5540 800 0 0 {name=CW11 model=cparasitic C=\{30f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 5540 770 1 0 {name=l173 lab=sum_on}
C {devices/lab_pin.sym} 5540 830 3 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5740 800 0 0 {name=CW12 model=cparasitic C=\{10f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 5740 770 1 0 {name=l175 lab=do_p}
C {devices/lab_pin.sym} 5740 830 3 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5940 800 0 0 {name=CW13 model=cparasitic C=\{10f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 5940 770 1 0 {name=l177 lab=do_n}
C {devices/lab_pin.sym} 5940 830 3 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6140 800 0 0 {name=CW14 model=cparasitic C=\{5f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 6140 770 1 0 {name=l179 lab=h1_o}
C {devices/lab_pin.sym} 6140 830 3 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6340 800 0 0 {name=CW15 model=cparasitic C=\{3f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 6340 770 1 0 {name=l181 lab=lt_o}
C {devices/lab_pin.sym} 6340 830 3 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6540 800 0 0 {name=CW16 model=cparasitic C=\{3f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 6540 770 1 0 {name=l183 lab=lh_o}
C {devices/lab_pin.sym} 6540 830 3 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6740 800 0 0 {name=CW17 model=cparasitic C=\{3f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 6740 770 1 0 {name=l185 lab=lc_o}
C {devices/lab_pin.sym} 6740 830 3 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6940 800 0 0 {name=CW18 model=cparasitic C=\{3f*wire_scale\} spiceprefix=X}
C {devices/lab_pin.sym} 6940 770 1 0 {name=l187 lab=st_o}
C {devices/lab_pin.sym} 6940 830 3 0 {name=l188 lab=vss}
