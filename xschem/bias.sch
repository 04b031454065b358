v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {REFERENCE CORE} -40 -560 0 0 0.4 0.4 {}
T {PTAT leg (Q1, Q2, R2) and Vbe/R1 leg (Q3, Q4, R1) summed in MD,
flat over temperature, so only the rppd spread of about 10% is left.
Only MD, MA and MC load mirror, so the core settles in a few ns.} -40 -520 0 0 0.2 0.2 {}
T {STARTUP AND CASCODE BIAS} 1020 -560 0 0 0.4 0.4 {}
T {VBN CURRENT BUS} 1540 -560 0 0 0.4 0.4 {}
T {VBN REPLICA LOOP} 2820 -560 0 0 0.4 0.4 {}
T {VGN DRIVER} 3540 -560 0 0 0.4 0.4 {}
T {VTERM TARGET} -40 300 0 0 0.4 0.4 {}
T {VTERM BUFFER} 660 300 0 0 0.4 0.4 {}
C {devices/opin.sym} 3400 -130 0 0 {name=p1 lab=vbn}
C {devices/opin.sym} 4000 -50 0 0 {name=p2 lab=vgn}
C {devices/opin.sym} 1400 450 0 0 {name=p3 lab=vterm}
C {devices/iopin.sym} -200 -360 0 1 {name=p4 lab=vcc}
C {devices/iopin.sym} -200 -300 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -240 0 1 {name=p6 lab=vss}
N -200 -360 20 -360 {lab=vcc}
N 20 -360 220 -360 {lab=vcc}
N 220 -360 520 -360 {lab=vcc}
N 20 -330 20 -360 {lab=vcc}
N 220 -330 220 -360 {lab=vcc}
N 520 -330 520 -360 {lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MD model=sg13_lv_pmos w=4u l=1u ng=1 m=5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=mirror}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l2 lab=vcc}
N 20 -270 20 -250 {lab=mirror}
N 20 -250 20 -210 {lab=mirror}
N 20 -250 -20 -250 {lab=mirror}
N -20 -300 -20 -250 {lab=mirror}
N -20 -250 -20 -180 {lab=mirror}
C {sg13g2_pr/npn13G2.sym} 0 -180 0 0 {name=DB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l3 lab=vss}
N 20 -150 20 -110 {lab=ptat_col}
C {devices/lab_wire.sym} 20 -150 0 0 {name=l4 lab=ptat_col}
C {sg13g2_pr/npn13G2.sym} 0 -80 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l5 lab=base_ref}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l6 lab=vss}
T {Nx=8 sets the PTAT
step across R2} 60 -50 0 0 0.2 0.2 {}
N 20 -50 20 -30 {lab=ptat_emit}
C {devices/lab_wire.sym} 20 -30 0 0 {name=l7 lab=ptat_emit}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=R2 w=1e-6 l=10.4e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MA model=sg13_lv_pmos w=4u l=1u ng=1 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l9 lab=mirror}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l10 lab=vcc}
N 220 -270 220 -200 {lab=leg_a}
N 220 -200 220 -130 {lab=leg_a}
N 220 -200 280 -200 {lab=leg_a}
C {devices/lab_wire.sym} 220 -200 0 0 {name=l11 lab=leg_a}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 0 {name=DA model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l12 lab=vss}
N 320 -230 320 -260 {lab=casc}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l13 lab=casc}
T {DA follows leg_a and feeds the base
currents of every copy on base_ref,
so Q1 keeps the whole of MA's current} 240 -460 0 0 0.2 0.2 {}
N 320 -170 320 -100 {lab=base_ref}
N 320 -100 260 -100 {lab=base_ref}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l14 lab=base_ref}
N 320 -100 320 -60 {lab=base_ref}
N 320 -60 320 -30 {lab=base_ref}
N 320 -60 280 -60 {lab=base_ref}
N 280 -60 280 0 {lab=base_ref}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QBD model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l143 lab=vss}
N 320 30 320 60 {lab=qbd_emit}
C {devices/lab_wire.sym} 320 60 0 0 {name=l144 lab=qbd_emit}
C {sg13g2_pr/rppd.sym} 320 90 0 0 {name=RBD w=0.5e-6 l=100e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l145 lab=vss}
T {a few uA of bleed: if leg_a collapses, base_ref
falls, so Q1 cannot sit saturated in a second state} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 -100 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MC model=sg13_lv_pmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l17 lab=mirror}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l18 lab=vcc}
N 520 -270 520 -250 {lab=ctat_drive}
N 520 -250 520 -230 {lab=ctat_drive}
N 520 -250 480 -250 {lab=ctat_drive}
N 480 -250 480 -200 {lab=ctat_drive}
N 520 -250 600 -250 {lab=ctat_drive}
N 600 -250 600 -200 {lab=ctat_drive}
N 600 -200 640 -200 {lab=ctat_drive}
C {devices/lab_wire.sym} 600 -250 0 0 {name=l19 lab=ctat_drive}
C {sg13g2_pr/npn13G2.sym} 500 -200 0 0 {name=DW model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l20 lab=vss}
N 520 -170 520 -150 {lab=ctat_col}
N 520 -150 480 -150 {lab=ctat_col}
N 480 -150 480 -130 {lab=ctat_col}
C {devices/lab_wire.sym} 480 -150 0 0 {name=l21 lab=ctat_col}
C {sg13g2_pr/npn13G2.sym} 500 -100 0 1 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 480 -70 0 0 {name=l23 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 680 -200 0 1 {name=l24 lab=vss}
N 680 -230 680 -260 {lab=mirror}
C {devices/lab_pin.sym} 680 -260 0 1 {name=l25 lab=mirror}
N 680 -170 680 -100 {lab=ctat_emit}
N 520 -100 680 -100 {lab=ctat_emit}
N 680 -100 740 -100 {lab=ctat_emit}
C {devices/lab_wire.sym} 680 -100 0 0 {name=l26 lab=ctat_emit}
C {sg13g2_pr/rppd.sym} 740 -70 0 0 {name=R1 w=0.5e-6 l=49e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -40 0 1 {name=l27 lab=vss}
T {R1 against R2 trims
the temperature slope} 780 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 -200 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l28 lab=mirror}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l29 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=RS w=0.5e-6 l=100e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l30 lab=vcc}
N 1100 -270 1100 -250 {lab=casc}
N 1100 -250 1100 -230 {lab=casc}
N 1100 -250 1060 -250 {lab=casc}
N 1060 -250 1060 -200 {lab=casc}
N 1100 -250 1160 -250 {lab=casc}
N 1160 -250 1160 -230 {lab=casc}
C {devices/lab_pin.sym} 1160 -250 0 1 {name=l31 lab=casc}
C {sg13g2_pr/cap_cpara.sym} 1160 -200 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1160 -170 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 -200 0 0 {name=S1 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1100 -200 0 1 {name=l33 lab=vss}
N 1100 -170 1100 -150 {lab=string_mid}
N 1100 -150 1100 -130 {lab=string_mid}
N 1100 -150 1060 -150 {lab=string_mid}
N 1060 -150 1060 -100 {lab=string_mid}
C {devices/lab_wire.sym} 1060 -150 0 0 {name=l34 lab=string_mid}
C {sg13g2_pr/npn13G2.sym} 1080 -100 0 0 {name=S0 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 -300 0 0 {name=RK w=0.5e-6 l=134e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l37 lab=vcc}
N 1300 -270 1300 -250 {lab=start}
N 1300 -250 1300 -230 {lab=start}
N 1300 -250 1380 -250 {lab=start}
N 1380 -250 1380 -200 {lab=start}
N 1380 -200 1420 -200 {lab=start}
C {devices/lab_wire.sym} 1380 -250 0 0 {name=l38 lab=start}
C {sg13g2_pr/npn13G2.sym} 1280 -200 0 0 {name=QK model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l39 lab=base_ref}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l40 lab=vss}
T {copy of Q2 pulls start
low once the core runs} 1200 -420 0 0 0.2 0.2 {}
N 1300 -170 1300 -130 {lab=sense_emit}
C {devices/lab_wire.sym} 1300 -130 0 0 {name=l41 lab=sense_emit}
C {sg13g2_pr/rppd.sym} 1300 -100 0 0 {name=RKE w=1e-6 l=10.4e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 -200 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1460 -200 0 1 {name=l43 lab=vss}
N 1460 -230 1460 -260 {lab=mirror}
C {devices/lab_pin.sym} 1460 -260 0 1 {name=l44 lab=mirror}
N 1460 -170 1460 -140 {lab=base_ref}
C {devices/lab_pin.sym} 1460 -140 0 1 {name=l45 lab=base_ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MDV model=sg13_lv_pmos w=4u l=1u ng=1 m=50 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l46 lab=vcc}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l47 lab=vcc}
T {MDV carries the whole 0.5 mA,
so bus_v settles as fast as mirror} 1660 -380 0 0 0.2 0.2 {}
N 1620 -270 1620 -250 {lab=bus_v}
N 1620 -250 1620 -230 {lab=bus_v}
N 1620 -250 1580 -250 {lab=bus_v}
N 1580 -300 1580 -250 {lab=bus_v}
N 1580 -250 1580 -200 {lab=bus_v}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l48 lab=bus_v}
C {sg13g2_pr/npn13G2.sym} 1600 -200 0 0 {name=QVL model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l49 lab=vss}
T {level diode keeps
Q2V0-7 under 1.6 V} 1660 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 -270 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1760 -300 0 1 {name=l50 lab=bus_v}
C {devices/lab_pin.sym} 1760 -240 0 1 {name=l51 lab=vss}
N 1620 -170 1620 -130 {lab=bus_low}
C {devices/lab_wire.sym} 1620 -130 0 0 {name=l52 lab=bus_low}
N 1620 -130 1740 -130 {lab=bus_low}
N 1740 -130 1860 -130 {lab=bus_low}
N 1860 -130 1980 -130 {lab=bus_low}
N 1980 -130 2100 -130 {lab=bus_low}
N 2100 -130 2220 -130 {lab=bus_low}
N 2220 -130 2340 -130 {lab=bus_low}
N 2340 -130 2460 -130 {lab=bus_low}
N 1620 -130 1620 -110 {lab=bus_low}
N 1740 -130 1740 -110 {lab=bus_low}
N 1860 -130 1860 -110 {lab=bus_low}
N 1980 -130 1980 -110 {lab=bus_low}
N 2100 -130 2100 -110 {lab=bus_low}
N 2220 -130 2220 -110 {lab=bus_low}
N 2340 -130 2340 -110 {lab=bus_low}
N 2460 -130 2460 -110 {lab=bus_low}
C {sg13g2_pr/npn13G2.sym} 1600 -80 0 0 {name=Q2V0 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l53 lab=base_ref}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1720 -80 0 0 {name=Q2V1 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1700 -80 0 0 {name=l55 lab=base_ref}
C {devices/lab_pin.sym} 1740 -80 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1840 -80 0 0 {name=Q2V2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l57 lab=base_ref}
C {devices/lab_pin.sym} 1860 -80 0 1 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 -80 0 0 {name=Q2V3 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1940 -80 0 0 {name=l59 lab=base_ref}
C {devices/lab_pin.sym} 1980 -80 0 1 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2080 -80 0 0 {name=Q2V4 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 2060 -80 0 0 {name=l61 lab=base_ref}
C {devices/lab_pin.sym} 2100 -80 0 1 {name=l62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 -80 0 0 {name=Q2V5 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 2180 -80 0 0 {name=l63 lab=base_ref}
C {devices/lab_pin.sym} 2220 -80 0 1 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2320 -80 0 0 {name=Q2V6 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 2300 -80 0 0 {name=l65 lab=base_ref}
C {devices/lab_pin.sym} 2340 -80 0 1 {name=l66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2440 -80 0 0 {name=Q2V7 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 2420 -80 0 0 {name=l67 lab=base_ref}
C {devices/lab_pin.sym} 2460 -80 0 1 {name=l68 lab=vss}
N 1620 -50 1620 -30 {lab=ptat_v_emit}
N 1740 -50 1740 -30 {lab=ptat_v_emit}
N 1860 -50 1860 -30 {lab=ptat_v_emit}
N 1980 -50 1980 -30 {lab=ptat_v_emit}
N 2100 -50 2100 -30 {lab=ptat_v_emit}
N 2220 -50 2220 -30 {lab=ptat_v_emit}
N 2340 -50 2340 -30 {lab=ptat_v_emit}
N 2460 -50 2460 -30 {lab=ptat_v_emit}
N 1620 -30 1740 -30 {lab=ptat_v_emit}
N 1740 -30 1860 -30 {lab=ptat_v_emit}
N 1860 -30 1980 -30 {lab=ptat_v_emit}
N 1980 -30 2100 -30 {lab=ptat_v_emit}
N 2100 -30 2220 -30 {lab=ptat_v_emit}
N 2220 -30 2340 -30 {lab=ptat_v_emit}
N 2340 -30 2460 -30 {lab=ptat_v_emit}
N 2460 -30 2560 -30 {lab=ptat_v_emit}
C {devices/lab_wire.sym} 2560 -30 0 0 {name=l69 lab=ptat_v_emit}
C {sg13g2_pr/rppd.sym} 2560 0 0 0 {name=R2V w=1e-6 l=10.4e-6 model=rppd body=vss b=0 m=10 spiceprefix=X}
C {devices/lab_pin.sym} 2560 30 0 1 {name=l70 lab=vss}
T {Q2V0-7 with R2V and Q4V with R1V copy the core legs ten times
at the same density, so they sink ten times the reference current
(0.5 mA) from bus_v and keep all this load off mirror} 1580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 -80 0 0 {name=Q4V model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 2680 -80 0 0 {name=l71 lab=ctat_drive}
C {devices/lab_pin.sym} 2720 -80 0 1 {name=l72 lab=vss}
N 2720 -110 2720 -140 {lab=bus_v}
C {devices/lab_pin.sym} 2720 -140 0 1 {name=l73 lab=bus_v}
N 2720 -50 2720 -30 {lab=ctat_v_emit}
C {devices/lab_wire.sym} 2720 -30 0 0 {name=l74 lab=ctat_v_emit}
C {sg13g2_pr/rppd.sym} 2720 0 0 0 {name=R1V w=0.5e-6 l=49e-6 model=rppd body=vss b=0 m=10 spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -300 0 0 {name=MV model=sg13_lv_pmos w=4u l=1u ng=1 m=50 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l76 lab=bus_v}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l77 lab=vcc}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=l78 lab=vcc}
T {0.5 mA,
one unit tail} 2780 -380 0 0 0.2 0.2 {}
N 2920 -270 2920 -250 {lab=replica_top}
N 2920 -250 2920 -230 {lab=replica_top}
N 2920 -250 2880 -250 {lab=replica_top}
N 2880 -250 2880 -200 {lab=replica_top}
N 2920 -250 2960 -250 {lab=replica_top}
N 2960 -250 3000 -250 {lab=replica_top}
N 3000 -250 3040 -250 {lab=replica_top}
N 3040 -250 3040 -200 {lab=replica_top}
N 3040 -200 3080 -200 {lab=replica_top}
N 3000 -250 3000 -210 {lab=replica_top}
N 3000 -290 3000 -250 {lab=replica_top}
C {devices/lab_wire.sym} 3000 -250 0 0 {name=l79 lab=replica_top}
C {sg13g2_pr/cap_cmim.sym} 3000 -320 0 0 {name=CXV model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -350 0 1 {name=l80 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 2900 -200 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2920 -200 0 1 {name=l81 lab=vss}
T {diode, because the loop with a
biased cascode did not converge} 2700 -190 0 0 0.2 0.2 {}
N 2920 -170 2920 -130 {lab=replica_col}
C {devices/lab_wire.sym} 2920 -130 0 0 {name=l82 lab=replica_col}
C {sg13g2_pr/npn13G2.sym} 2900 -100 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l83 lab=vss}
N 2880 -100 2840 -100 {lab=vbn}
C {devices/lab_pin.sym} 2840 -100 0 0 {name=l84 lab=vbn}
N 2920 -70 2920 -30 {lab=replica_emit}
C {devices/lab_wire.sym} 2920 -30 0 0 {name=l85 lab=replica_emit}
C {sg13g2_pr/rppd.sym} 2920 0 0 0 {name=RR w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 -180 0 0 {name=CX model=cap_cmim w=21.6e-6 l=21.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -150 0 1 {name=l87 lab=vss}
T {dominant pole, 1 pF in all. The 0.3 pF of CXV
to vcc lifts replica_top close to its level
during the supply ramp} 2960 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3120 -300 0 0 {name=RF w=1e-6 l=3.6e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -330 0 1 {name=l88 lab=vcc}
T {limits QF current while the
operating point is searched} 3160 -430 0 0 0.2 0.2 {}
N 3120 -270 3120 -230 {lab=follower_col}
C {devices/lab_wire.sym} 3120 -230 0 0 {name=l89 lab=follower_col}
C {sg13g2_pr/npn13G2.sym} 3100 -200 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3120 -200 0 1 {name=l90 lab=vss}
N 3120 -170 3120 -130 {lab=vbn}
N 3120 -130 3120 -100 {lab=vbn}
N 3120 -130 3220 -130 {lab=vbn}
N 3220 -130 3320 -130 {lab=vbn}
N 3320 -130 3400 -130 {lab=vbn}
N 3220 -130 3220 -100 {lab=vbn}
N 3320 -130 3320 -100 {lab=vbn}
C {sg13g2_pr/rppd.sym} 3120 -70 0 0 {name=RP w=0.5e-6 l=19e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -40 0 1 {name=l91 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3220 -70 0 0 {name=CB model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -40 0 1 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3320 -70 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 3320 -40 0 1 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=MG model=sg13_lv_pmos w=4u l=1u ng=1 m=10 spiceprefix=X}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l94 lab=bus_v}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l95 lab=vcc}
C {devices/lab_pin.sym} 3620 -330 0 1 {name=l96 lab=vcc}
T {100 uA, so vgn_drive
slews fast} 3660 -340 0 0 0.2 0.2 {}
N 3620 -270 3620 -260 {lab=gate_shift}
C {devices/lab_wire.sym} 3620 -270 0 0 {name=l97 lab=gate_shift}
C {sg13g2_pr/rppd.sym} 3620 -230 0 0 {name=RG w=0.5e-6 l=4e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
T {keeps MG under
1.32 V at fast} 3440 -220 0 0 0.2 0.2 {}
N 3620 -200 3620 -180 {lab=vgn_drive}
N 3620 -180 3620 -150 {lab=vgn_drive}
N 3620 -180 3580 -180 {lab=vgn_drive}
N 3580 -180 3580 -120 {lab=vgn_drive}
N 3620 -180 3740 -180 {lab=vgn_drive}
N 3740 -180 3740 -120 {lab=vgn_drive}
N 3740 -120 3780 -120 {lab=vgn_drive}
C {devices/lab_wire.sym} 3740 -180 0 0 {name=l98 lab=vgn_drive}
C {sg13g2_pr/npn13G2.sym} 3600 -120 0 0 {name=QGL model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3620 -120 0 1 {name=l99 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3800 -120 0 0 {name=QG model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 3820 -120 0 1 {name=l100 lab=vss}
N 3820 -150 3820 -170 {lab=vdd}
C {devices/lab_pin.sym} 3820 -170 0 1 {name=l101 lab=vdd}
T {QG runs at four times the current of QGL on
four times the area, so the two Vbe match and
vgn sits at vgn_ref, the gate of the MN diode} 3860 -360 0 0 0.2 0.2 {}
N 3620 -90 3620 -50 {lab=vgn_ref}
N 3620 -50 3620 -30 {lab=vgn_ref}
N 3620 -50 3580 -50 {lab=vgn_ref}
N 3580 -50 3580 0 {lab=vgn_ref}
C {devices/lab_wire.sym} 3580 -50 0 0 {name=l102 lab=vgn_ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MN model=sg13_lv_nmos w=1u l=1u ng=1 m=10 spiceprefix=X}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l104 lab=vss}
N 3820 -90 3820 -50 {lab=vgn}
N 3820 -50 3820 -30 {lab=vgn}
N 3820 -50 3780 -50 {lab=vgn}
N 3780 -50 3780 0 {lab=vgn}
N 3820 -50 3920 -50 {lab=vgn}
N 3920 -50 4000 -50 {lab=vgn}
N 3920 -50 3920 -30 {lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=MNP model=sg13_lv_nmos w=1u l=1u ng=1 m=40 spiceprefix=X}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 3820 30 0 1 {name=l106 lab=vss}
T {sets 400 uA in QG} 3760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3920 0 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l107 lab=vss}
C {sg13g2_pr/rppd.sym} 220 400 0 0 {name=RT w=0.5e-6 l=31.65e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l108 lab=vcc}
T {0.8 V at the reference
current, set by a ratio of rppd} 250 360 0 0 0.2 0.2 {}
N 220 430 220 450 {lab=target}
N 220 450 220 470 {lab=target}
N 220 450 380 450 {lab=target}
N 380 450 380 470 {lab=target}
N 380 450 460 450 {lab=target}
C {devices/lab_pin.sym} 460 450 0 1 {name=l109 lab=target}
C {sg13g2_pr/npn13G2.sym} 200 500 0 0 {name=QTC model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 180 500 0 0 {name=l110 lab=casc}
C {devices/lab_pin.sym} 220 500 0 1 {name=l111 lab=vss}
N 220 530 220 570 {lab=target_casc}
C {devices/lab_wire.sym} 220 570 0 0 {name=l112 lab=target_casc}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=Q2T model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 180 600 0 0 {name=l113 lab=base_ref}
C {devices/lab_pin.sym} 220 600 0 1 {name=l114 lab=vss}
N 220 630 220 670 {lab=ptat_t_emit}
C {devices/lab_wire.sym} 220 670 0 0 {name=l115 lab=ptat_t_emit}
C {sg13g2_pr/rppd.sym} 220 700 0 0 {name=R2T w=1e-6 l=10.4e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 1 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 500 0 0 {name=Q4T model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 500 0 0 {name=l117 lab=ctat_drive}
C {devices/lab_pin.sym} 380 500 0 1 {name=l118 lab=vss}
N 380 530 380 570 {lab=ctat_t_emit}
C {devices/lab_wire.sym} 380 570 0 0 {name=l119 lab=ctat_t_emit}
C {sg13g2_pr/rppd.sym} 380 600 0 0 {name=R1T w=0.5e-6 l=49e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 630 0 1 {name=l120 lab=vss}
T {Q2T and Q4T copy the two core
legs, so RT carries the reference
current with no pmos on mirror} 260 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 400 0 1 {name=ML model=sg13_lv_pmos w=4u l=0.5u ng=1 m=10 spiceprefix=X}
C {devices/lab_pin.sym} 720 400 0 0 {name=l121 lab=vcc}
C {devices/lab_pin.sym} 720 370 0 0 {name=l122 lab=vcc}
N 720 430 720 450 {lab=ota_mirror}
N 720 450 720 490 {lab=ota_mirror}
N 720 450 800 450 {lab=ota_mirror}
N 800 450 800 400 {lab=ota_mirror}
N 760 400 800 400 {lab=ota_mirror}
N 800 400 880 400 {lab=ota_mirror}
C {devices/lab_wire.sym} 800 450 0 0 {name=l123 lab=ota_mirror}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MO model=sg13_lv_pmos w=4u l=0.5u ng=1 m=30 spiceprefix=X}
C {devices/lab_pin.sym} 920 400 0 1 {name=l124 lab=vcc}
C {devices/lab_pin.sym} 920 370 0 1 {name=l125 lab=vcc}
T {threefold mirror, so the buffer
sources more than its tail} 960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 520 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 680 520 0 0 {name=l126 lab=target}
C {devices/lab_pin.sym} 720 520 0 1 {name=l127 lab=vss}
N 920 430 920 450 {lab=vterm}
N 920 450 920 490 {lab=vterm}
N 920 450 960 450 {lab=vterm}
N 960 450 960 520 {lab=vterm}
N 960 450 1100 450 {lab=vterm}
C {sg13g2_pr/npn13G2.sym} 940 520 0 1 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 520 0 0 {name=l128 lab=vss}
N 720 550 720 580 {lab=ota_tail}
N 720 580 820 580 {lab=ota_tail}
N 820 580 920 580 {lab=ota_tail}
N 920 550 920 580 {lab=ota_tail}
N 820 580 820 610 {lab=ota_tail}
C {devices/lab_wire.sym} 820 580 0 0 {name=l129 lab=ota_tail}
C {sg13g2_pr/npn13G2.sym} 800 640 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 780 640 0 0 {name=l130 lab=vbn}
C {devices/lab_pin.sym} 820 640 0 1 {name=l131 lab=vss}
N 820 670 820 710 {lab=ota_tail_emit}
C {devices/lab_wire.sym} 820 710 0 0 {name=l132 lab=ota_tail_emit}
C {sg13g2_pr/rppd.sym} 820 740 0 0 {name=RTT w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l133 lab=vss}
N 1100 450 1100 530 {lab=vterm}
N 1100 450 1220 450 {lab=vterm}
N 1220 450 1320 450 {lab=vterm}
N 1320 450 1400 450 {lab=vterm}
N 1220 450 1220 490 {lab=vterm}
N 1320 450 1320 490 {lab=vterm}
C {sg13g2_pr/npn13G2.sym} 1080 560 0 0 {name=QPC model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1000 530 0 0 {name=RQB w=0.5e-6 l=96e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 500 0 0 {name=l134 lab=ota_mirror}
N 1000 560 1060 560 {lab=qpc_base}
C {devices/lab_wire.sym} 1030 560 0 0 {name=l300 lab=qpc_base}
T {50k limits QPC's forward base-collector
current while vterm is low at power-up} 860 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 560 0 1 {name=l135 lab=vss}
T {base on ota_mirror, one Vsg under vcc,
keeps QP out of saturation at every corner} 1130 580 0 0 0.2 0.2 {}
N 1100 590 1100 630 {lab=pull_casc}
C {devices/lab_wire.sym} 1100 630 0 0 {name=l136 lab=pull_casc}
C {sg13g2_pr/npn13G2.sym} 1080 660 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l137 lab=vbn}
C {devices/lab_pin.sym} 1100 660 0 1 {name=l138 lab=vss}
N 1100 690 1100 730 {lab=pull_emit}
C {devices/lab_wire.sym} 1100 730 0 0 {name=l139 lab=pull_emit}
C {sg13g2_pr/rppd.sym} 1100 760 0 0 {name=RPE w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 790 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1220 520 0 0 {name=CT model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l141 lab=vss}
T {20 pF takes pad
common-mode steps} 1180 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 520 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l142 lab=vss}
