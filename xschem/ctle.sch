v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {MAIN PAIR} -60 -280 0 0 0.4 0.4 {}
T {DUMMY PAIR FOR MUTE} 860 -280 0 0 0.4 0.4 {}
T {MUTE BUFFER} 1220 -60 0 0 0.4 0.4 {}
T {BOOST CAPACITORS} -1000 40 0 0 0.4 0.4 {}
T {WIRE LOADS} 880 520 0 0 0.4 0.4 {}
T {125 ohm: output CM at VCC - 0.25 V} 170 -250 0 0 0.2 0.2 {}
T {2 mA a side, Nx=4 keeps rbb low at 8 GHz} 60 -30 0 0 0.2 0.2 {}
T {sets DC gain near 0 dB} 110 90 0 0 0.2 0.2 {}
T {about 1.5 Cbc: cancels the Miller load
and adds a little peaking; larger adds AM-to-PM} -300 -190 0 0 0.2 0.2 {}
T {400u: the switch drops 3 mV, so the tail
stays within 1% of four units} 40 460 0 0 0.2 0.2 {}
T {switches at the foot, so no switch
sees more than vbn} 1030 450 0 0 0.2 0.2 {}
T {bases on the input CM, so the
emitters match the main pair} 1130 -230 0 0 0.2 0.2 {}
T {degenerated like the main pair, so the muted offset
that calibration sees stays near the unmuted one} 1090 60 0 0 0.2 0.2 {}
T {buffered, so the mute pin sees one small gate
instead of 1.6 mm of switches} 1220 260 0 0 0.2 0.2 {}
T {each bit is one switch between the plates of its two
capacitors, so they carry differential current only and
a fast edge cannot draw more than both tails from one
load; grounded plates let it reach 10 mA, and the input
pair went 0.68 V forward at fast} -1000 -60 0 0 0.2 0.2 {}
T {5k over 25k: the gate follows the plates on an edge, so the channel adds
no common-mode capacitance; it sits at 0.83 vdd because the plates rise
0.2 V on a full edge and the gate must stay under 1.32 V. 10k over 50k
took 3 ns to recover from the dip that the falling plates give the gate
at power-up, and the boost at slow settled 0.5 ns later} -1000 850 0 0 0.2 0.2 {}
T {30u: as much series resistance as the
two grounded 60u switches it replaces} -1000 970 0 0 0.2 0.2 {}
T {20 kohm holds the plates of an open bit at
ground; a MOS keeper with its gate at vdd saw
1.39 V when an open plate swung below ground} -640 1010 0 0 0.2 0.2 {}
T {sets code 0 near 2 dB} -90 240 0 0 0.2 0.2 {}
T {BANK KEEPERS} -1000 500 0 0 0.4 0.4 {}
T {1u/0.5u, as many as the bit's capacitors, gates on the bit's gate node:
they hold an on bit's plates at vss. The emitters lift the plates about 1 V
at power-up, and with the 20 kohm alone the boost at code 4 took 37 ns
to settle. About 500 ohm a plate at bit 2 against 6 ohm of switch; the
common-mode current they pass on a full edge still takes the overload case
from 0.26 to 0.35 V forward at fast, and 0.15u/0.13u settled too late at slow} -1000 680 0 0 0.2 0.2 {}
T {TAIL KEEPERS} 60 500 0 0 0.4 0.4 {}
T {well under 1 uA through an off pair, so
its nodes have a DC path; mute rejection
stays above 50 dB} 60 660 0 0 0.2 0.2 {}
C {devices/ipin.sym} -260 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 600 0 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 340 -70 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -40 -70 0 1 {name=p4 lab=outn}
C {devices/ipin.sym} -440 300 0 0 {name=p5 lab=c0}
C {devices/ipin.sym} -760 300 0 0 {name=p6 lab=c1}
C {devices/ipin.sym} -1080 300 0 0 {name=p7 lab=c2}
C {devices/ipin.sym} 1200 150 0 0 {name=p8 lab=mute}
C {devices/ipin.sym} 900 200 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} 150 -220 3 0 {name=p10 lab=vcc}
C {devices/iopin.sym} 1390 10 3 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 20 480 1 0 {name=p12 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -130 0 0 {name=R2 w=6u l=2.62u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 280 -130 0 0 {name=R1 w=6u l=2.62u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 300 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 40 0 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -140 -90 2 0 {name=C13 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 -120 1 0 {name=l3 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 440 -90 2 0 {name=C14 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -120 1 0 {name=l4 lab=outn}
C {sg13g2_pr/rppd.sym} 150 80 1 0 {name=R3 w=2u l=1.27u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 20 80 0 0 {name=l5 lab=e1}
C {devices/lab_wire.sym} 280 80 0 1 {name=l6 lab=e2}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 300 200 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 40 200 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 260 200 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l77 lab=vbn}
C {devices/lab_pin.sym} 320 200 0 1 {name=l9 lab=vbn}
C {sg13g2_pr/rppd.sym} 20 290 0 0 {name=R4 w=1u l=0.5u model=rppd body=vss b=0 m=4 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 280 290 0 0 {name=R5 w=1u l=0.5u model=rppd body=vss b=0 m=4 spiceprefix=X}
C {devices/lab_wire.sym} 20 240 0 0 {name=l10 lab=t1}
C {devices/lab_wire.sym} 280 240 0 1 {name=l11 lab=t2}
C {devices/lab_wire.sym} 20 340 0 0 {name=l12 lab=s1}
C {devices/lab_wire.sym} 280 340 0 1 {name=l13 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 model=sg13_lv_nmos w=400u l=0.13u ng=40 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 1 {name=M2 model=sg13_lv_nmos w=400u l=0.13u ng=40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=unmuted}
C {devices/lab_pin.sym} 320 400 0 1 {name=l15 lab=unmuted}
C {devices/lab_pin.sym} 40 400 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 260 400 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 280 430 3 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=M17 model=sg13_lv_nmos w=0.15u l=40u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=M18 model=sg13_lv_nmos w=0.15u l=40u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 550 1 0 {name=l97 lab=s1}
C {devices/lab_pin.sym} 280 550 1 0 {name=l98 lab=s2}
C {devices/lab_pin.sym} 80 600 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 240 600 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 120 630 3 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 280 630 3 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 150 600 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 310 600 0 1 {name=l101 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 170 0 0 {name=C15 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -60 460 0 1 {name=l22 lab=e2}
C {sg13g2_pr/cap_cmim.sym} -300 170 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 430 2 0 {name=C4 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 300 0 0 {name=M8 model=sg13_lv_nmos w=30u l=0.13u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -390 300 1 0 {name=R11 w=0.5u l=9.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -360 270 2 0 {name=R14 w=0.5u l=47.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 240 1 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} -280 300 0 1 {name=l23 lab=vss}
C {devices/lab_wire.sym} -340 300 0 0 {name=l91 lab=g0}
C {devices/lab_wire.sym} -300 230 0 0 {name=l24 lab=sw1_0}
C {devices/lab_wire.sym} -300 370 0 0 {name=l25 lab=sw2_0}
C {sg13g2_pr/rppd.sym} -200 260 0 0 {name=R17 w=0.5u l=38u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 400 0 0 {name=R18 w=0.5u l=38u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 290 3 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} -200 430 3 0 {name=l31 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -620 170 0 0 {name=C2 model=cap_cmim w=12u l=12u m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -620 430 2 0 {name=C5 model=cap_cmim w=12u l=12u m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 300 0 0 {name=M9 model=sg13_lv_nmos w=30u l=0.13u ng=2 m=2 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -710 300 1 0 {name=R12 w=0.5u l=9.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -680 270 2 0 {name=R15 w=0.5u l=47.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -680 240 1 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} -600 300 0 1 {name=l32 lab=vss}
C {devices/lab_wire.sym} -660 300 0 0 {name=l92 lab=g1}
C {devices/lab_wire.sym} -620 230 0 0 {name=l33 lab=sw1_1}
C {devices/lab_wire.sym} -620 370 0 0 {name=l34 lab=sw2_1}
C {sg13g2_pr/rppd.sym} -520 260 0 0 {name=R19 w=0.5u l=38u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -520 400 0 0 {name=R20 w=0.5u l=38u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -520 290 3 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} -520 430 3 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -940 170 0 0 {name=C3 model=cap_cmim w=12u l=12u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -940 430 2 0 {name=C6 model=cap_cmim w=12u l=12u m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 300 0 0 {name=M10 model=sg13_lv_nmos w=30u l=0.13u ng=2 m=4 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1030 300 1 0 {name=R13 w=0.5u l=9.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1000 270 2 0 {name=R16 w=0.5u l=47.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 240 1 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} -920 300 0 1 {name=l79 lab=vss}
C {devices/lab_wire.sym} -980 300 0 0 {name=l93 lab=g2}
C {devices/lab_wire.sym} -940 230 0 0 {name=l80 lab=sw1_2}
C {devices/lab_wire.sym} -940 370 0 0 {name=l81 lab=sw2_2}
C {sg13g2_pr/rppd.sym} -840 260 0 0 {name=R21 w=0.5u l=38u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -840 400 0 0 {name=R22 w=0.5u l=38u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -840 290 3 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} -840 430 3 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 600 0 0 {name=M11 model=sg13_lv_nmos w=1u l=0.5u ng=1 m=4 spiceprefix=X}
C {devices/lab_pin.sym} -940 550 1 0 {name=l102 lab=sw1_2}
C {devices/lab_pin.sym} -980 600 0 0 {name=l103 lab=g2}
C {devices/lab_pin.sym} -940 630 3 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} -920 600 0 1 {name=l105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 600 0 0 {name=M12 model=sg13_lv_nmos w=1u l=0.5u ng=1 m=4 spiceprefix=X}
C {devices/lab_pin.sym} -780 550 1 0 {name=l106 lab=sw2_2}
C {devices/lab_pin.sym} -820 600 0 0 {name=l107 lab=g2}
C {devices/lab_pin.sym} -780 630 3 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} -760 600 0 1 {name=l109 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 600 0 0 {name=M13 model=sg13_lv_nmos w=1u l=0.5u ng=1 m=2 spiceprefix=X}
C {devices/lab_pin.sym} -620 550 1 0 {name=l110 lab=sw1_1}
C {devices/lab_pin.sym} -660 600 0 0 {name=l111 lab=g1}
C {devices/lab_pin.sym} -620 630 3 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} -600 600 0 1 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 600 0 0 {name=M14 model=sg13_lv_nmos w=1u l=0.5u ng=1 m=2 spiceprefix=X}
C {devices/lab_pin.sym} -460 550 1 0 {name=l114 lab=sw2_1}
C {devices/lab_pin.sym} -500 600 0 0 {name=l115 lab=g1}
C {devices/lab_pin.sym} -460 630 3 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} -440 600 0 1 {name=l117 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 600 0 0 {name=M15 model=sg13_lv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 550 1 0 {name=l118 lab=sw1_0}
C {devices/lab_pin.sym} -340 600 0 0 {name=l119 lab=g0}
C {devices/lab_pin.sym} -300 630 3 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} -280 600 0 1 {name=l121 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 600 0 0 {name=M16 model=sg13_lv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 550 1 0 {name=l122 lab=sw2_0}
C {devices/lab_pin.sym} -180 600 0 0 {name=l123 lab=g0}
C {devices/lab_pin.sym} -140 630 3 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} -120 600 0 1 {name=l125 lab=vss}
C {sg13g2_pr/rppd.sym} 920 -200 3 0 {name=R6 w=0.5u l=19.2u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1080 -200 1 0 {name=R7 w=0.5u l=19.2u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 890 -200 0 0 {name=l40 lab=inp}
C {devices/lab_pin.sym} 1110 -200 0 1 {name=l41 lab=inn}
C {devices/lab_wire.sym} 1000 -200 0 0 {name=l42 lab=dcm}
C {sg13g2_pr/npn13G2.sym} 960 0 0 1 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 940 -100 1 0 {name=l43 lab=outn}
C {devices/lab_pin.sym} 1060 -100 1 0 {name=l44 lab=outp}
C {devices/lab_pin.sym} 920 0 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 940 80 0 0 {name=R9 w=2u l=0.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1060 80 0 0 {name=R10 w=2u l=0.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 940 40 0 0 {name=l47 lab=d1}
C {devices/lab_wire.sym} 1060 40 0 1 {name=l48 lab=d2}
C {devices/lab_wire.sym} 1000 140 0 0 {name=l49 lab=d}
C {sg13g2_pr/npn13G2.sym} 980 200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l51 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 290 0 0 {name=R8 w=1u l=0.5u model=rppd body=vss b=0 m=8 spiceprefix=X}
C {devices/lab_wire.sym} 1000 240 0 0 {name=l52 lab=t3}
C {devices/lab_wire.sym} 1000 340 0 0 {name=l53 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 400 0 0 {name=M3 model=sg13_lv_nmos w=400u l=0.13u ng=40 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 960 400 0 0 {name=l54 lab=muted}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1000 430 3 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 370 0 0 {name=M19 model=sg13_lv_nmos w=0.15u l=40u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1100 400 3 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=M4 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M5 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 100 0 0 {name=M6 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=M7 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 100 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1320 230 3 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1460 230 3 0 {name=l62 lab=vss}
C {devices/lab_wire.sym} 1360 150 0 0 {name=l63 lab=unmuted}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l64 lab=muted}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=C7 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C8 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1100 600 0 0 {name=C9 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C10 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=C11 model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=C12 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 900 570 1 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 1000 570 1 0 {name=l66 lab=outn}
C {devices/lab_pin.sym} 1100 570 1 0 {name=l67 lab=e1}
C {devices/lab_pin.sym} 1200 570 1 0 {name=l68 lab=e2}
C {devices/lab_pin.sym} 1300 570 1 0 {name=l69 lab=inp}
C {devices/lab_pin.sym} 1400 570 1 0 {name=l70 lab=inn}
C {devices/lab_pin.sym} 900 630 3 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1000 630 3 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1100 630 3 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1200 630 3 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1300 630 3 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1400 630 3 0 {name=l76 lab=vss}
N 20 -160 150 -160 {lab=vcc}
N 150 -160 280 -160 {lab=vcc}
N 150 -220 150 -160 {lab=vcc}
N 20 -100 20 -70 {lab=outn}
N 20 -70 20 -30 {lab=outn}
N -40 -70 20 -70 {lab=outn}
N 280 -100 280 -70 {lab=outp}
N 280 -70 280 -30 {lab=outp}
N 280 -70 340 -70 {lab=outp}
N 20 0 40 0 {lab=vss}
N 260 0 280 0 {lab=vss}
N -260 0 -140 0 {lab=inp}
N -140 0 -20 0 {lab=inp}
N -140 -60 -140 0 {lab=inp}
N 320 0 440 0 {lab=inn}
N 440 0 600 0 {lab=inn}
N 440 -60 440 0 {lab=inn}
N 20 30 20 80 {lab=e1}
N 20 80 120 80 {lab=e1}
N 180 80 280 80 {lab=e2}
N 280 30 280 80 {lab=e2}
N 20 80 20 140 {lab=e1}
N 20 140 20 170 {lab=e1}
N 280 80 280 170 {lab=e2}
N 20 200 40 200 {lab=vss}
N 260 200 280 200 {lab=vss}
N 20 230 20 240 {lab=t1}
N 20 240 20 260 {lab=t1}
N 280 230 280 240 {lab=t2}
N 280 240 280 260 {lab=t2}
N 20 320 20 340 {lab=s1}
N 20 340 20 370 {lab=s1}
N 280 320 280 340 {lab=s2}
N 280 340 280 370 {lab=s2}
N 20 400 40 400 {lab=vss}
N 260 400 280 400 {lab=vss}
N 20 430 20 480 {lab=vss}
N 120 550 120 570 {lab=s1}
N 280 550 280 570 {lab=s2}
N 120 600 150 600 {lab=vss}
N 280 600 310 600 {lab=vss}
N -100 140 20 140 {lab=e1}
N -300 140 -100 140 {lab=e1}
N -620 140 -300 140 {lab=e1}
N -940 140 -620 140 {lab=e1}
N -100 200 -100 460 {lab=e2}
N -100 460 -60 460 {lab=e2}
N -300 460 -100 460 {lab=e2}
N -620 460 -300 460 {lab=e2}
N -940 460 -620 460 {lab=e2}
N -300 200 -300 230 {lab=sw1_0}
N -300 230 -300 270 {lab=sw1_0}
N -300 230 -200 230 {lab=sw1_0}
N -300 330 -300 370 {lab=sw2_0}
N -300 370 -300 400 {lab=sw2_0}
N -300 370 -200 370 {lab=sw2_0}
N -300 300 -280 300 {lab=vss}
N -360 300 -340 300 {lab=#net1}
N -440 300 -420 300 {lab=c0}
N -620 200 -620 230 {lab=sw1_1}
N -620 230 -620 270 {lab=sw1_1}
N -620 230 -520 230 {lab=sw1_1}
N -620 330 -620 370 {lab=sw2_1}
N -620 370 -620 400 {lab=sw2_1}
N -620 370 -520 370 {lab=sw2_1}
N -620 300 -600 300 {lab=vss}
N -680 300 -660 300 {lab=#net2}
N -760 300 -740 300 {lab=c1}
N -940 200 -940 230 {lab=sw1_2}
N -940 230 -940 270 {lab=sw1_2}
N -940 230 -840 230 {lab=sw1_2}
N -940 330 -940 370 {lab=sw2_2}
N -940 370 -940 400 {lab=sw2_2}
N -940 370 -840 370 {lab=sw2_2}
N -940 300 -920 300 {lab=vss}
N -1000 300 -980 300 {lab=#net3}
N -1080 300 -1060 300 {lab=c2}
N -940 550 -940 570 {lab=sw1_2}
N -940 600 -920 600 {lab=vss}
N -780 550 -780 570 {lab=sw2_2}
N -780 600 -760 600 {lab=vss}
N -620 550 -620 570 {lab=sw1_1}
N -620 600 -600 600 {lab=vss}
N -460 550 -460 570 {lab=sw2_1}
N -460 600 -440 600 {lab=vss}
N -300 550 -300 570 {lab=sw1_0}
N -300 600 -280 600 {lab=vss}
N -140 550 -140 570 {lab=sw2_0}
N -140 600 -120 600 {lab=vss}
N 950 -200 1000 -200 {lab=dcm}
N 1000 -200 1050 -200 {lab=dcm}
N 1000 -200 1000 0 {lab=dcm}
N 980 0 1000 0 {lab=dcm}
N 1000 0 1020 0 {lab=dcm}
N 940 -100 940 -30 {lab=outn}
N 1060 -100 1060 -30 {lab=outp}
N 920 0 940 0 {lab=vss}
N 1060 0 1080 0 {lab=vss}
N 940 30 940 40 {lab=d1}
N 940 40 940 50 {lab=d1}
N 1060 30 1060 40 {lab=d2}
N 1060 40 1060 50 {lab=d2}
N 940 110 940 140 {lab=d}
N 940 140 1000 140 {lab=d}
N 1060 110 1060 140 {lab=d}
N 1000 140 1060 140 {lab=d}
N 1000 140 1000 170 {lab=d}
N 900 200 960 200 {lab=vbn}
N 1000 200 1020 200 {lab=vss}
N 1000 230 1000 240 {lab=t3}
N 1000 240 1000 260 {lab=t3}
N 1000 320 1000 340 {lab=s3}
N 1000 340 1000 370 {lab=s3}
N 1000 340 1100 340 {lab=s3}
N 1000 400 1020 400 {lab=vss}
N 1100 370 1120 370 {lab=vss}
N 1200 150 1260 150 {lab=mute}
N 1260 100 1260 150 {lab=mute}
N 1260 150 1260 200 {lab=mute}
N 1260 100 1280 100 {lab=mute}
N 1260 200 1280 200 {lab=mute}
N 1320 70 1320 40 {lab=vdd}
N 1460 70 1460 40 {lab=vdd}
N 1320 40 1390 40 {lab=vdd}
N 1390 40 1460 40 {lab=vdd}
N 1390 10 1390 40 {lab=vdd}
N 1320 100 1340 100 {lab=vdd}
N 1460 100 1480 100 {lab=vdd}
N 1320 200 1340 200 {lab=vss}
N 1460 200 1480 200 {lab=vss}
N 1320 130 1320 150 {lab=unmuted}
N 1320 150 1320 170 {lab=unmuted}
N 1320 150 1360 150 {lab=unmuted}
N 1360 150 1400 150 {lab=unmuted}
N 1400 100 1400 150 {lab=unmuted}
N 1400 150 1400 200 {lab=unmuted}
N 1400 100 1420 100 {lab=unmuted}
N 1400 200 1420 200 {lab=unmuted}
N 1460 130 1460 150 {lab=muted}
N 1460 150 1460 170 {lab=muted}
N 1460 150 1520 150 {lab=muted}
