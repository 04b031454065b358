v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {REFERENCE CORE} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD model=sg13_lv_pmos w=4u l=1u ng=1 m=5 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=mirror}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=mirror}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vcc}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vcc}
T {PTAT leg and Vbe/R1 leg summed here. The sum is flat over temperature, so only the rppd spread of about 10% is left} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MA model=sg13_lv_pmos w=4u l=1u ng=1 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 240 30 0 0 {name=l5 lab=leg_a}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 lab=mirror}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l7 lab=vcc}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MC model=sg13_lv_pmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 30 0 0 {name=l9 lab=ctat_drive}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=mirror}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l11 lab=vcc}
C {devices/lab_pin.sym} 460 0 0 0 {name=l12 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 660 0 0 0 {name=DA model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l13 lab=leg_a}
C {devices/lab_pin.sym} 640 0 0 0 {name=l14 lab=leg_a}
C {devices/lab_pin.sym} 680 30 0 0 {name=l15 lab=base_ref}
C {devices/lab_pin.sym} 680 0 0 0 {name=l16 lab=vss}
T {level diodes keep every Vce under 1.6 V} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 180 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 150 0 0 {name=l17 lab=base_ref}
C {devices/lab_pin.sym} -20 180 0 0 {name=l18 lab=base_ref}
C {devices/lab_pin.sym} 20 210 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 180 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 220 180 0 0 {name=DB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 240 150 0 0 {name=l21 lab=mirror}
C {devices/lab_pin.sym} 200 180 0 0 {name=l22 lab=mirror}
C {devices/lab_pin.sym} 240 210 0 0 {name=l23 lab=ptat_col}
C {devices/lab_pin.sym} 240 180 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 180 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 460 150 0 0 {name=l25 lab=ptat_col}
C {devices/lab_pin.sym} 420 180 0 0 {name=l26 lab=base_ref}
C {devices/lab_pin.sym} 460 210 0 0 {name=l27 lab=ptat_emit}
C {devices/lab_pin.sym} 460 180 0 0 {name=l28 lab=vss}
T {Nx=8 sets the PTAT step across R2} 400 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 180 0 0 {name=R2 w=1e-6 l=10.4e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 150 0 0 {name=l29 lab=ptat_emit}
C {devices/lab_pin.sym} 660 210 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 360 0 0 {name=DW model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l31 lab=ctat_drive}
C {devices/lab_pin.sym} -20 360 0 0 {name=l32 lab=ctat_drive}
C {devices/lab_pin.sym} 20 390 0 0 {name=l33 lab=ctat_col}
C {devices/lab_pin.sym} 20 360 0 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 220 360 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 240 330 0 0 {name=l35 lab=ctat_col}
C {devices/lab_pin.sym} 200 360 0 0 {name=l36 lab=ctat_emit}
C {devices/lab_pin.sym} 240 390 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 240 360 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 360 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 330 0 0 {name=l39 lab=mirror}
C {devices/lab_pin.sym} 420 360 0 0 {name=l40 lab=ctat_drive}
C {devices/lab_pin.sym} 460 390 0 0 {name=l41 lab=ctat_emit}
C {devices/lab_pin.sym} 460 360 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 660 360 0 0 {name=R1 w=0.5e-6 l=49e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 330 0 0 {name=l43 lab=ctat_emit}
C {devices/lab_pin.sym} 660 390 0 0 {name=l44 lab=vss}
T {R1 against R2 trims the temperature slope} 620 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 540 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 510 0 0 {name=l45 lab=mirror}
C {devices/lab_pin.sym} 0 570 0 0 {name=l46 lab=vss}
T {STARTUP AND CASCODE BIAS} 960 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RS w=0.5e-6 l=100e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l47 lab=vcc}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l48 lab=casc}
C {sg13g2_pr/npn13G2.sym} 1220 0 0 0 {name=S1 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l49 lab=casc}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l50 lab=casc}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l51 lab=string_mid}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=S0 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l53 lab=string_mid}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l54 lab=string_mid}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 1660 0 0 0 {name=RK w=0.5e-6 l=134e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -30 0 0 {name=l57 lab=vcc}
C {devices/lab_pin.sym} 1660 30 0 0 {name=l58 lab=start}
C {sg13g2_pr/npn13G2.sym} 1000 180 0 0 {name=QK model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l59 lab=start}
C {devices/lab_pin.sym} 980 180 0 0 {name=l60 lab=base_ref}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l61 lab=sense_emit}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l62 lab=vss}
T {copy of Q2 pulls start low once the core runs} 960 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 180 0 0 {name=RKE w=1e-6 l=10.4e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l63 lab=sense_emit}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 180 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1460 150 0 0 {name=l65 lab=mirror}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l66 lab=start}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l67 lab=base_ref}
C {devices/lab_pin.sym} 1460 180 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1660 180 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1660 150 0 0 {name=l69 lab=casc}
C {devices/lab_pin.sym} 1660 210 0 0 {name=l70 lab=vss}
T {VBN REPLICA LOOP} 1960 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MV model=sg13_lv_pmos w=4u l=1u ng=1 m=50 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l71 lab=replica_top}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l72 lab=mirror}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l73 lab=vcc}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l74 lab=vcc}
T {0.5 mA, one unit tail} 1960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2220 0 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l75 lab=replica_top}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l76 lab=replica_top}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l77 lab=replica_col}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l78 lab=vss}
T {a diode, because the loop with a biased cascode does not converge} 2180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2440 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2460 -30 0 0 {name=l79 lab=replica_col}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l80 lab=vbn}
C {devices/lab_pin.sym} 2460 30 0 0 {name=l81 lab=replica_emit}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 2660 0 0 0 {name=RR w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -30 0 0 {name=l83 lab=replica_emit}
C {devices/lab_pin.sym} 2660 30 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 180 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l85 lab=follower_col}
C {devices/lab_pin.sym} 1980 180 0 0 {name=l86 lab=replica_top}
C {devices/lab_pin.sym} 2020 210 0 0 {name=l87 lab=vbn}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l88 lab=vss}
C {sg13g2_pr/rppd.sym} 2220 180 0 0 {name=RF w=1e-6 l=3.6e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l89 lab=vcc}
C {devices/lab_pin.sym} 2220 210 0 0 {name=l90 lab=follower_col}
T {limits QF current while the operating point is searched} 2180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2440 180 0 0 {name=RP w=0.5e-6 l=19e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 150 0 0 {name=l91 lab=vbn}
C {devices/lab_pin.sym} 2440 210 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2660 180 0 0 {name=CX model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2660 150 0 0 {name=l93 lab=replica_top}
C {devices/lab_pin.sym} 2660 210 0 0 {name=l94 lab=vss}
T {dominant pole} 2620 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 360 0 0 {name=CB model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l95 lab=vbn}
C {devices/lab_pin.sym} 2000 390 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2220 360 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l97 lab=vbn}
C {devices/lab_pin.sym} 2220 390 0 0 {name=l98 lab=vss}
T {VGN} 2960 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MG model=sg13_lv_pmos w=4u l=1u ng=1 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l99 lab=gate_shift}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l100 lab=mirror}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l101 lab=vcc}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l102 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 3220 0 0 0 {name=DG model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3240 -30 0 0 {name=l103 lab=gate_shift}
C {devices/lab_pin.sym} 3200 0 0 0 {name=l104 lab=gate_shift}
C {devices/lab_pin.sym} 3240 30 0 0 {name=l105 lab=gate_drop}
C {devices/lab_pin.sym} 3240 0 0 0 {name=l106 lab=vss}
T {drops the pmos drain to keep Vsd under 1.32 V} 3180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3440 0 0 0 {name=RG w=0.5e-6 l=15e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3440 -30 0 0 {name=l107 lab=gate_drop}
C {devices/lab_pin.sym} 3440 30 0 0 {name=l108 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 0 0 0 {name=MN model=sg13_lv_nmos w=1u l=1u ng=1 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 3680 -30 0 0 {name=l109 lab=vgn}
C {devices/lab_pin.sym} 3640 0 0 0 {name=l110 lab=vgn}
C {devices/lab_pin.sym} 3680 30 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 180 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 3000 150 0 0 {name=l113 lab=vgn}
C {devices/lab_pin.sym} 3000 210 0 0 {name=l114 lab=vss}
T {VTERM TARGET} -40 780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MT model=sg13_lv_pmos w=4u l=1u ng=1 m=5 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l115 lab=target_shift}
C {devices/lab_pin.sym} -20 900 0 0 {name=l116 lab=mirror}
C {devices/lab_pin.sym} 20 870 0 0 {name=l117 lab=vcc}
C {devices/lab_pin.sym} 20 900 0 0 {name=l118 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 220 900 0 0 {name=DTL model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 240 870 0 0 {name=l119 lab=target_shift}
C {devices/lab_pin.sym} 200 900 0 0 {name=l120 lab=target_shift}
C {devices/lab_pin.sym} 240 930 0 0 {name=l121 lab=target_ref}
C {devices/lab_pin.sym} 240 900 0 0 {name=l122 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 900 0 0 {name=DT model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 870 0 0 {name=l123 lab=target_ref}
C {devices/lab_pin.sym} 420 900 0 0 {name=l124 lab=target_ref}
C {devices/lab_pin.sym} 460 930 0 0 {name=l125 lab=target_ref_emit}
C {devices/lab_pin.sym} 460 900 0 0 {name=l126 lab=vss}
C {sg13g2_pr/rppd.sym} 660 900 0 0 {name=RTD w=1e-6 l=10e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 870 0 0 {name=l127 lab=target_ref_emit}
C {devices/lab_pin.sym} 660 930 0 0 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1080 0 0 {name=QTS model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l129 lab=target_casc}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l130 lab=target_ref}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l131 lab=target_sink_emit}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l132 lab=vss}
C {sg13g2_pr/rppd.sym} 220 1080 0 0 {name=RTS w=1e-6 l=10e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l133 lab=target_sink_emit}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l134 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 1080 0 0 {name=QTC model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 1050 0 0 {name=l135 lab=target}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l136 lab=casc}
C {devices/lab_pin.sym} 460 1110 0 0 {name=l137 lab=target_casc}
C {devices/lab_pin.sym} 460 1080 0 0 {name=l138 lab=vss}
C {sg13g2_pr/rppd.sym} 660 1080 0 0 {name=RT w=0.5e-6 l=31.4e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1050 0 0 {name=l139 lab=vcc}
C {devices/lab_pin.sym} 660 1110 0 0 {name=l140 lab=target}
T {0.8 V at 50 uA, set by a ratio of rppd} 620 1130 0 0 0.2 0.2 {}
T {VTERM BUFFER} 960 780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=ML model=sg13_lv_pmos w=4u l=0.5u ng=1 m=10 spiceprefix=X}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l141 lab=ota_mirror}
C {devices/lab_pin.sym} 980 900 0 0 {name=l142 lab=ota_mirror}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l143 lab=vcc}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l144 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 900 0 0 {name=MO model=sg13_lv_pmos w=4u l=0.5u ng=1 m=30 spiceprefix=X}
C {devices/lab_pin.sym} 1240 930 0 0 {name=l145 lab=vterm}
C {devices/lab_pin.sym} 1200 900 0 0 {name=l146 lab=ota_mirror}
C {devices/lab_pin.sym} 1240 870 0 0 {name=l147 lab=vcc}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l148 lab=vcc}
T {threefold mirror, so the buffer sources more than its tail} 1180 950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 900 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1460 870 0 0 {name=l149 lab=ota_mirror}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l150 lab=target}
C {devices/lab_pin.sym} 1460 930 0 0 {name=l151 lab=ota_tail}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l152 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1660 900 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1680 870 0 0 {name=l153 lab=vterm}
C {devices/lab_pin.sym} 1640 900 0 0 {name=l154 lab=vterm}
C {devices/lab_pin.sym} 1680 930 0 0 {name=l155 lab=ota_tail}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l156 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 1080 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 1050 0 0 {name=l157 lab=ota_tail}
C {devices/lab_pin.sym} 980 1080 0 0 {name=l158 lab=vbn}
C {devices/lab_pin.sym} 1020 1110 0 0 {name=l159 lab=ota_tail_emit}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=l160 lab=vss}
C {sg13g2_pr/rppd.sym} 1220 1080 0 0 {name=RTT w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l161 lab=ota_tail_emit}
C {devices/lab_pin.sym} 1220 1110 0 0 {name=l162 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 1080 0 0 {name=QPC model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1460 1050 0 0 {name=l163 lab=vterm}
C {devices/lab_pin.sym} 1420 1080 0 0 {name=l164 lab=casc}
C {devices/lab_pin.sym} 1460 1110 0 0 {name=l165 lab=pull_casc}
C {devices/lab_pin.sym} 1460 1080 0 0 {name=l166 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1660 1080 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1680 1050 0 0 {name=l167 lab=pull_casc}
C {devices/lab_pin.sym} 1640 1080 0 0 {name=l168 lab=vbn}
C {devices/lab_pin.sym} 1680 1110 0 0 {name=l169 lab=pull_emit}
C {devices/lab_pin.sym} 1680 1080 0 0 {name=l170 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 1260 0 0 {name=RPE w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l171 lab=pull_emit}
C {devices/lab_pin.sym} 1000 1290 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1220 1260 0 0 {name=CT model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l173 lab=vterm}
C {devices/lab_pin.sym} 1220 1290 0 0 {name=l174 lab=vss}
T {20 pF takes pad common-mode steps} 1180 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 1260 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1440 1230 0 0 {name=l175 lab=vterm}
C {devices/lab_pin.sym} 1440 1290 0 0 {name=l176 lab=vss}
C {devices/opin.sym} -400 -400 0 0 {name=p1 lab=vbn}
C {devices/opin.sym} -280 -400 0 0 {name=p2 lab=vgn}
C {devices/opin.sym} -160 -400 0 0 {name=p3 lab=vterm}
C {devices/iopin.sym} -40 -400 0 0 {name=p4 lab=vcc}
C {devices/iopin.sym} 80 -400 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 200 -400 0 0 {name=p6 lab=vss}
