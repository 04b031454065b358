v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {INPUT FOLLOWERS AND LEVEL SHIFT} -40 -560 0 0 0.4 0.4 {}
T {PAIR AND FOLDED LOAD} 340 -560 0 0 0.4 0.4 {}
T {CASCODE GATE BIAS} 1060 -560 0 0 0.4 0.4 {}
T {INVERTERS ON VDD} 1260 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} 20 -240 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 980 -240 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 1740 380 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 20 460 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} 20 500 0 0 {name=p5 lab=vgn}
C {devices/iopin.sym} 20 -380 0 1 {name=p6 lab=vcc}
C {devices/iopin.sym} 1040 -380 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 20 420 0 1 {name=p8 lab=vss}
C {devices/lab_pin.sym} 20 460 0 1 {name=l1 lab=vbn}
T {vbn is not used since the level shift lost its current sinks.
The port stays, so that the lane's instances are unchanged.} 100 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 500 0 1 {name=l2 lab=vgn}
C {devices/lab_pin.sym} 1040 -380 0 0 {name=l3 lab=vdd}
N 20 -380 40 -380 {lab=vcc}
N 40 -380 40 -340 {lab=vcc}
N 40 -340 120 -340 {lab=vcc}
N 120 -340 420 -340 {lab=vcc}
N 420 -340 620 -340 {lab=vcc}
N 620 -340 880 -340 {lab=vcc}
N 20 420 40 420 {lab=vss}
N 40 420 40 380 {lab=vss}
N 40 380 300 380 {lab=vss}
N 300 380 880 380 {lab=vss}
T {RH and RG divide the drop from each follower to a diode, so the
pair's bases sit a Vbe plus a fixed share of that drop above ground
at every corner. The tail keeps 0.3 V at cold and the pair's
base-collector junction stays under 0.3 V forward at fast.} -40 -520 0 0 0.2 0.2 {}
T {CH about balances RH against RG and the pair's base,
so the divider does not slow the edges} -40 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 -240 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l4 lab=vss}
N 20 -240 80 -240 {lab=inp}
N 120 -270 120 -340 {lab=vcc}
N 120 -210 120 -180 {lab=ef1}
N 120 -180 200 -180 {lab=ef1}
C {devices/lab_wire.sym} 160 -180 0 0 {name=l5 lab=ef1}
C {sg13g2_pr/rppd.sym} 120 -150 0 0 {name=RH1 w=1e-6 l=24e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=CH1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
N 120 -120 200 -120 {lab=fp}
N 120 -120 120 0 {lab=fp}
N 120 0 200 0 {lab=fp}
N 200 0 380 0 {lab=fp}
C {devices/lab_wire.sym} 340 0 0 0 {name=l6 lab=fp}
C {sg13g2_pr/cap_cpara.sym} 200 30 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 200 60 1 0 {name=l7 lab=vss}
N 120 0 120 60 {lab=fp}
C {sg13g2_pr/rppd.sym} 120 90 0 0 {name=RG1 w=1e-6 l=40e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 120 120 120 240 {lab=fd}
N 120 240 300 240 {lab=fd}
N 300 240 880 240 {lab=fd}
C {devices/lab_wire.sym} 760 240 0 0 {name=l8 lab=fd}
N 300 240 300 270 {lab=fd}
C {sg13g2_pr/npn13G2.sym} 280 300 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 300 0 1 {name=l9 lab=vss}
N 260 300 260 270 {lab=fd}
N 260 270 300 270 {lab=fd}
N 300 330 300 380 {lab=vss}
T {shared diode, a virtual ground
for the differential signal} 380 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -240 0 1 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l10 lab=vss}
N 980 -240 920 -240 {lab=inn}
N 880 -270 880 -340 {lab=vcc}
N 880 -210 880 -180 {lab=ef2}
N 880 -180 800 -180 {lab=ef2}
C {devices/lab_wire.sym} 850 -180 0 0 {name=l11 lab=ef2}
C {sg13g2_pr/rppd.sym} 880 -150 0 0 {name=RH2 w=1e-6 l=24e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=CH2 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
N 880 -120 800 -120 {lab=fn}
N 880 -120 880 0 {lab=fn}
N 880 0 800 0 {lab=fn}
N 800 0 660 0 {lab=fn}
C {devices/lab_wire.sym} 720 0 0 0 {name=l12 lab=fn}
C {sg13g2_pr/cap_cpara.sym} 800 30 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 800 60 1 0 {name=l13 lab=vss}
N 880 0 880 60 {lab=fn}
C {sg13g2_pr/rppd.sym} 880 90 0 0 {name=RG2 w=1e-6 l=40e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 880 120 880 240 {lab=fd}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l15 lab=vss}
N 420 30 420 60 {lab=tail}
N 420 60 520 60 {lab=tail}
N 620 30 620 60 {lab=tail}
N 620 60 520 60 {lab=tail}
N 520 60 520 110 {lab=tail}
N 620 60 700 60 {lab=tail}
N 700 60 700 80 {lab=tail}
C {devices/lab_wire.sym} 470 60 0 0 {name=l16 lab=tail}
C {sg13g2_pr/cap_cpara.sym} 700 110 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 700 140 1 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 140 0 0 {name=MT model=sg13_lv_nmos w=1u l=1u ng=1 m=16 spiceprefix=X}
T {16 units of the
bias leg, 0.16 mA} 380 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 140 0 0 {name=l18 lab=vgn}
N 520 140 520 170 {lab=vss}
C {devices/lab_pin.sym} 520 170 1 0 {name=l19 lab=vss}
C {sg13g2_pr/rppd.sym} 420 -150 0 0 {name=RT1 w=0.5e-6 l=13e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 -150 0 0 {name=RT2 w=0.5e-6 l=13e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
T {tops from vcc, about 0.19 mA at tt, so the
folded node needs no headroom from vdd} 340 -440 0 0 0.2 0.2 {}
N 420 -180 420 -340 {lab=vcc}
N 620 -180 620 -340 {lab=vcc}
N 420 -120 420 -90 {lab=x1}
N 420 -90 420 -30 {lab=x1}
N 620 -120 620 -90 {lab=x2}
N 620 -90 620 -30 {lab=x2}
N 300 -90 360 -90 {lab=x1}
N 360 -90 420 -90 {lab=x1}
N 620 -90 680 -90 {lab=x2}
N 680 -90 740 -90 {lab=x2}
C {devices/lab_wire.sym} 420 -50 3 0 {name=l20 lab=x1}
C {devices/lab_wire.sym} 620 -50 3 0 {name=l21 lab=x2}
C {sg13g2_pr/cap_cpara.sym} 360 -120 2 0 {name=CW3 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 360 -150 3 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 -120 2 0 {name=CW4 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 680 -150 3 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -60 0 0 {name=MC1 model=sg13_lv_pmos w=6u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l24 lab=pc}
N 300 -60 300 -90 {lab=x1}
C {devices/lab_pin.sym} 300 -30 3 1 {name=l25 lab=o1}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -60 0 1 {name=MC2 model=sg13_lv_pmos w=6u l=0.13u ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l26 lab=pc}
N 740 -60 740 -90 {lab=x2}
C {devices/lab_pin.sym} 740 -30 3 1 {name=l27 lab=o2}
T {MC1 and MC2 are wide, so x moves little with their current.
Each sits in its own well, tied to its source, because x rises
above vdd.} 340 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -150 0 0 {name=MR model=sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 spiceprefix=X}
T {wide diode holds pc about 0.55 V
below vdd, so x sits near vdd} 1180 -220 0 0 0.2 0.2 {}
N 1140 -150 1140 -180 {lab=vdd}
N 1140 -180 1140 -380 {lab=vdd}
N 1040 -380 1140 -380 {lab=vdd}
N 1100 -150 1100 -100 {lab=pc}
N 1100 -100 1140 -100 {lab=pc}
N 1140 -120 1140 -100 {lab=pc}
N 1140 -100 1140 -70 {lab=pc}
N 1140 -100 1180 -100 {lab=pc}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l28 lab=pc}
C {sg13g2_pr/cap_cpara.sym} 1180 -70 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1180 -40 1 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -40 0 0 {name=MB model=sg13_lv_nmos w=1u l=1u ng=1 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -40 0 0 {name=l30 lab=vgn}
N 1140 -40 1140 -10 {lab=vss}
C {devices/lab_pin.sym} 1140 -10 1 0 {name=l31 lab=vss}
N 1280 -40 1620 -40 {lab=vdd}
C {devices/lab_pin.sym} 1280 -40 0 0 {name=l32 lab=vdd}
N 1280 200 1620 200 {lab=vss}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l34 lab=o1}
N 1300 60 1300 70 {lab=o1}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=RL1 w=0.5e-6 l=10.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 1300 130 1300 200 {lab=vss}
N 1300 60 1340 60 {lab=o1}
N 1340 60 1400 60 {lab=o1}
N 1340 60 1340 70 {lab=o1}
C {sg13g2_pr/cap_cpara.sym} 1340 100 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
N 1340 130 1340 200 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 20 0 0 {name=MAP model=sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 110 0 0 {name=MAN model=sg13_lv_nmos w=0.88u l=0.13u ng=1 m=1 spiceprefix=X}
N 1400 20 1400 60 {lab=o1}
N 1400 60 1400 110 {lab=o1}
N 1440 -40 1440 -10 {lab=vdd}
N 1440 20 1440 -10 {lab=vdd}
N 1440 140 1440 200 {lab=vss}
N 1440 110 1440 140 {lab=vss}
N 1440 50 1440 60 {lab=a}
N 1440 60 1440 80 {lab=a}
N 1440 60 1540 60 {lab=a}
C {devices/lab_wire.sym} 1500 60 0 0 {name=l35 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 20 0 0 {name=MFP model=sg13_lv_pmos w=3u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 110 0 0 {name=MFN model=sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 spiceprefix=X}
T {dummy stage, loads o1 as MEN and
MEP load o2, so both edges match} 1460 150 0 0 0.2 0.2 {}
N 1540 20 1540 60 {lab=a}
N 1540 60 1540 110 {lab=a}
N 1580 -40 1580 -10 {lab=vdd}
N 1580 20 1580 -10 {lab=vdd}
N 1580 140 1580 200 {lab=vss}
N 1580 110 1580 140 {lab=vss}
N 1580 50 1580 60 {lab=ad}
N 1580 60 1580 80 {lab=ad}
N 1580 60 1620 60 {lab=ad}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l36 lab=ad}
N 1280 260 1680 260 {lab=vdd}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l37 lab=vdd}
N 1280 500 1680 500 {lab=vss}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1300 360 0 0 {name=l39 lab=o2}
N 1300 360 1300 370 {lab=o2}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RL2 w=0.5e-6 l=10.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
T {5.5 k turns 0.16 mA
into about 0.9 V} 1180 440 0 0 0.2 0.2 {}
N 1300 430 1300 500 {lab=vss}
N 1300 360 1340 360 {lab=o2}
N 1340 360 1400 360 {lab=o2}
N 1340 360 1340 370 {lab=o2}
C {sg13g2_pr/cap_cpara.sym} 1340 400 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
N 1340 430 1340 500 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 320 0 0 {name=MBP model=sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 410 0 0 {name=MBN model=sg13_lv_nmos w=0.88u l=0.13u ng=1 m=1 spiceprefix=X}
T {narrow n device puts the threshold
near the middle of the o2 swing, which
sets the duty cycle} 1440 530 0 0 0.2 0.2 {}
N 1400 320 1400 360 {lab=o2}
N 1400 360 1400 410 {lab=o2}
N 1440 260 1440 290 {lab=vdd}
N 1440 320 1440 290 {lab=vdd}
N 1440 440 1440 500 {lab=vss}
N 1440 410 1440 440 {lab=vss}
N 1440 350 1440 360 {lab=b}
N 1440 360 1440 380 {lab=b}
N 1440 360 1540 360 {lab=b}
C {devices/lab_wire.sym} 1500 360 0 0 {name=l40 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 320 0 0 {name=MEP model=sg13_lv_pmos w=3u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 410 0 0 {name=MEN model=sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 spiceprefix=X}
N 1540 320 1540 360 {lab=b}
N 1540 360 1540 410 {lab=b}
N 1580 260 1580 290 {lab=vdd}
N 1580 320 1580 290 {lab=vdd}
N 1580 440 1580 500 {lab=vss}
N 1580 410 1580 440 {lab=vss}
N 1580 350 1580 360 {lab=out}
N 1580 360 1580 380 {lab=out}
N 1580 380 1660 380 {lab=out}
N 1660 380 1740 380 {lab=out}
N 1660 380 1660 390 {lab=out}
C {sg13g2_pr/cap_cpara.sym} 1660 420 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
N 1660 450 1660 500 {lab=vss}
