v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -420 0 0 {name=p1 lab=k0}
C {devices/ipin.sym} 280 -420 0 0 {name=p2 lab=k1}
C {devices/ipin.sym} 560 -420 0 0 {name=p3 lab=k2}
C {devices/ipin.sym} 840 -420 0 0 {name=p4 lab=k3}
C {devices/ipin.sym} 1120 -420 0 0 {name=p5 lab=k4}
C {devices/ipin.sym} 1400 -420 0 0 {name=p6 lab=k5}
C {devices/ipin.sym} 1680 -420 0 0 {name=p7 lab=att}
C {devices/iopin.sym} 3160 -120 0 0 {name=p8 lab=ta}
C {devices/iopin.sym} 3160 -80 0 0 {name=p9 lab=tb}
C {devices/iopin.sym} -280 -160 3 0 {name=p10 lab=tpad}
C {devices/iopin.sym} 160 -160 3 0 {name=p11 lab=ttap}
C {devices/ipin.sym} -560 170 0 0 {name=p12 lab=vgn}
C {devices/ipin.sym} -560 100 0 0 {name=p15 lab=vbn}
C {devices/iopin.sym} 0 -540 0 1 {name=p13 lab=vdd}
C {devices/iopin.sym} -560 200 0 1 {name=p14 lab=vss}

T {CODE INVERTERS} 0 -640 0 0 0.4 0.4 {}
N 0 -540 100 -540 {lab=vdd}
N 100 -540 140 -540 {lab=vdd}
N 140 -540 380 -540 {lab=vdd}
N 380 -540 420 -540 {lab=vdd}
N 420 -540 660 -540 {lab=vdd}
N 660 -540 700 -540 {lab=vdd}
N 700 -540 940 -540 {lab=vdd}
N 940 -540 980 -540 {lab=vdd}
N 980 -540 1220 -540 {lab=vdd}
N 1220 -540 1260 -540 {lab=vdd}
N 1260 -540 1500 -540 {lab=vdd}
N 1500 -540 1540 -540 {lab=vdd}
N 1540 -540 1780 -540 {lab=vdd}
N 1780 -540 1820 -540 {lab=vdd}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l1 lab=vss}
N 0 -300 100 -300 {lab=vss}
N 100 -300 140 -300 {lab=vss}
N 140 -300 380 -300 {lab=vss}
N 380 -300 420 -300 {lab=vss}
N 420 -300 660 -300 {lab=vss}
N 660 -300 700 -300 {lab=vss}
N 700 -300 940 -300 {lab=vss}
N 940 -300 980 -300 {lab=vss}
N 980 -300 1220 -300 {lab=vss}
N 1220 -300 1260 -300 {lab=vss}
N 1260 -300 1500 -300 {lab=vss}
N 1500 -300 1540 -300 {lab=vss}
N 1540 -300 1780 -300 {lab=vss}
N 1780 -300 1820 -300 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 80 -470 0 0 {name=M1 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -370 0 0 {name=M2 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
N 100 -500 100 -540 {lab=vdd}
N 100 -470 140 -470 {lab=vdd}
N 140 -470 140 -540 {lab=vdd}
N 100 -340 100 -300 {lab=vss}
N 100 -370 140 -370 {lab=vss}
N 140 -370 140 -300 {lab=vss}
N 100 -440 100 -420 {lab=kb0}
N 100 -420 100 -400 {lab=kb0}
N 100 -420 180 -420 {lab=kb0}
C {devices/lab_pin.sym} 180 -420 0 1 {name=l2 lab=kb0}
N 60 -470 60 -420 {lab=k0}
N 60 -420 60 -370 {lab=k0}
N 0 -420 60 -420 {lab=k0}

C {sg13g2_pr/sg13_lv_pmos.sym} 360 -470 0 0 {name=M3 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -370 0 0 {name=M4 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
N 380 -500 380 -540 {lab=vdd}
N 380 -470 420 -470 {lab=vdd}
N 420 -470 420 -540 {lab=vdd}
N 380 -340 380 -300 {lab=vss}
N 380 -370 420 -370 {lab=vss}
N 420 -370 420 -300 {lab=vss}
N 380 -440 380 -420 {lab=kb1}
N 380 -420 380 -400 {lab=kb1}
N 380 -420 460 -420 {lab=kb1}
C {devices/lab_pin.sym} 460 -420 0 1 {name=l3 lab=kb1}
N 340 -470 340 -420 {lab=k1}
N 340 -420 340 -370 {lab=k1}
N 280 -420 340 -420 {lab=k1}

C {sg13g2_pr/sg13_lv_pmos.sym} 640 -470 0 0 {name=M5 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -370 0 0 {name=M6 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
N 660 -500 660 -540 {lab=vdd}
N 660 -470 700 -470 {lab=vdd}
N 700 -470 700 -540 {lab=vdd}
N 660 -340 660 -300 {lab=vss}
N 660 -370 700 -370 {lab=vss}
N 700 -370 700 -300 {lab=vss}
N 660 -440 660 -420 {lab=kb2}
N 660 -420 660 -400 {lab=kb2}
N 660 -420 740 -420 {lab=kb2}
C {devices/lab_pin.sym} 740 -420 0 1 {name=l4 lab=kb2}
N 620 -470 620 -420 {lab=k2}
N 620 -420 620 -370 {lab=k2}
N 560 -420 620 -420 {lab=k2}

C {sg13g2_pr/sg13_lv_pmos.sym} 920 -470 0 0 {name=M7 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -370 0 0 {name=M8 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
N 940 -500 940 -540 {lab=vdd}
N 940 -470 980 -470 {lab=vdd}
N 980 -470 980 -540 {lab=vdd}
N 940 -340 940 -300 {lab=vss}
N 940 -370 980 -370 {lab=vss}
N 980 -370 980 -300 {lab=vss}
N 940 -440 940 -420 {lab=kb3}
N 940 -420 940 -400 {lab=kb3}
N 940 -420 1020 -420 {lab=kb3}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l5 lab=kb3}
N 900 -470 900 -420 {lab=k3}
N 900 -420 900 -370 {lab=k3}
N 840 -420 900 -420 {lab=k3}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -470 0 0 {name=M9 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -370 0 0 {name=M10 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
N 1220 -500 1220 -540 {lab=vdd}
N 1220 -470 1260 -470 {lab=vdd}
N 1260 -470 1260 -540 {lab=vdd}
N 1220 -340 1220 -300 {lab=vss}
N 1220 -370 1260 -370 {lab=vss}
N 1260 -370 1260 -300 {lab=vss}
N 1220 -440 1220 -420 {lab=kb4}
N 1220 -420 1220 -400 {lab=kb4}
N 1220 -420 1300 -420 {lab=kb4}
C {devices/lab_pin.sym} 1300 -420 0 1 {name=l6 lab=kb4}
N 1180 -470 1180 -420 {lab=k4}
N 1180 -420 1180 -370 {lab=k4}
N 1120 -420 1180 -420 {lab=k4}

C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -470 0 0 {name=M11 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -370 0 0 {name=M12 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
N 1500 -500 1500 -540 {lab=vdd}
N 1500 -470 1540 -470 {lab=vdd}
N 1540 -470 1540 -540 {lab=vdd}
N 1500 -340 1500 -300 {lab=vss}
N 1500 -370 1540 -370 {lab=vss}
N 1540 -370 1540 -300 {lab=vss}
N 1500 -440 1500 -420 {lab=kb5}
N 1500 -420 1500 -400 {lab=kb5}
N 1500 -420 1580 -420 {lab=kb5}
C {devices/lab_pin.sym} 1580 -420 0 1 {name=l7 lab=kb5}
N 1460 -470 1460 -420 {lab=k5}
N 1460 -420 1460 -370 {lab=k5}
N 1400 -420 1460 -420 {lab=k5}

C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -470 0 0 {name=M13 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -370 0 0 {name=M14 model=sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
N 1780 -500 1780 -540 {lab=vdd}
N 1780 -470 1820 -470 {lab=vdd}
N 1820 -470 1820 -540 {lab=vdd}
N 1780 -340 1780 -300 {lab=vss}
N 1780 -370 1820 -370 {lab=vss}
N 1820 -370 1820 -300 {lab=vss}
N 1780 -440 1780 -420 {lab=attb}
N 1780 -420 1780 -400 {lab=attb}
N 1780 -420 1860 -420 {lab=attb}
C {devices/lab_pin.sym} 1860 -420 0 1 {name=l8 lab=attb}
N 1740 -470 1740 -420 {lab=att}
N 1740 -420 1740 -370 {lab=att}
N 1680 -420 1740 -420 {lab=att}

T {INPUT TAIL} -440 -260 0 0 0.4 0.4 {}
N -560 170 -180 170 {lab=vgn}
N -180 170 60 170 {lab=vgn}
N 60 170 580 170 {lab=vgn}
N 580 170 940 170 {lab=vgn}
N 940 170 1300 170 {lab=vgn}
N 1300 170 1660 170 {lab=vgn}
N 1660 170 2020 170 {lab=vgn}
N 2020 170 2380 170 {lab=vgn}
N 2380 170 2660 170 {lab=vgn}
N 2660 170 2900 170 {lab=vgn}
N -560 200 -440 200 {lab=vss}
N -440 200 -280 200 {lab=vss}
N -280 200 -140 200 {lab=vss}
N -140 200 -100 200 {lab=vss}
N -100 200 -20 200 {lab=vss}
N -20 200 20 200 {lab=vss}
N 20 200 160 200 {lab=vss}
N 160 200 320 200 {lab=vss}
N 320 200 620 200 {lab=vss}
N 620 200 660 200 {lab=vss}
N 660 200 980 200 {lab=vss}
N 980 200 1020 200 {lab=vss}
N 1020 200 1340 200 {lab=vss}
N 1340 200 1380 200 {lab=vss}
N 1380 200 1700 200 {lab=vss}
N 1700 200 1740 200 {lab=vss}
N 1740 200 2060 200 {lab=vss}
N 2060 200 2100 200 {lab=vss}
N 2100 200 2420 200 {lab=vss}
N 2420 200 2460 200 {lab=vss}
N 2460 200 2700 200 {lab=vss}
N 2700 200 2740 200 {lab=vss}
N 2740 200 2820 200 {lab=vss}
N 2820 200 2860 200 {lab=vss}

T {npn tails, so that no sg13_lv device sits on tpad or ttap,
which follow the idle pair's pads up to 1.32 V at fast} -560 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -70 0 0 {name=M41 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -440 -70 0 1 {name=l9 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 30 0 0 {name=M42 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -440 30 0 1 {name=l10 lab=vss}
T {base driver on vbn} -600 -130 0 0 0.2 0.2 {}
N -440 -100 -440 -130 {lab=vbn}
C {devices/lab_pin.sym} -440 -130 1 0 {name=l11 lab=vbn}
N -480 -70 -480 -20 {lab=att}
N -480 -20 -480 30 {lab=att}
N -480 -20 -520 -20 {lab=att}
C {devices/lab_pin.sym} -520 -20 0 0 {name=l12 lab=att}
N -440 -40 -440 0 {lab=gpad}
N -440 0 -320 0 {lab=gpad}
N -440 60 -440 200 {lab=vss}
C {sg13g2_pr/npn13G2.sym} -300 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -280 0 0 1 {name=l43 lab=vss}
T {0.5 mA from vbn,
as Q11 in vga} -270 -90 0 0 0.2 0.2 {}
N -280 30 -280 60 {lab=epad}
C {sg13g2_pr/rppd.sym} -280 90 0 0 {name=R1 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N -280 120 -280 200 {lab=vss}
N -280 -30 -280 -100 {lab=tpad}
N -280 -100 -280 -160 {lab=tpad}
N -280 -100 -360 -100 {lab=tpad}
N -280 -100 -140 -100 {lab=tpad}
C {sg13g2_pr/cap_cpara.sym} -360 -130 2 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -360 -160 1 0 {name=l13 lab=vss}
C {sg13g2_pr/npn13G2.sym} -120 0 0 1 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -140 0 0 0 {name=l14 lab=vss}
N -100 0 -60 0 {lab=vbn}
N -60 0 -20 0 {lab=vbn}
N -60 0 -60 -40 {lab=vbn}
C {devices/lab_pin.sym} -60 -40 1 0 {name=l44 lab=vbn}
N -140 -100 -140 -30 {lab=tpad}
N -140 30 -140 90 {lab=bpad}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 120 0 0 {name=M18 model=sg13_lv_nmos w=1e-6 l=5e-6 ng=1 m=1 spiceprefix=X}
T {M18, M19: 2 uA keeps the idle pair on.
Q3, Q4 hold them off tpad and ttap.} -220 240 0 0 0.2 0.2 {}
N -180 120 -180 170 {lab=vgn}
N -140 150 -140 200 {lab=vss}
N -140 120 -100 120 {lab=vss}
N -100 120 -100 200 {lab=vss}

C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l45 lab=vss}
N 20 -100 20 -30 {lab=ttap}
N 20 30 20 90 {lab=btap}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 120 0 1 {name=M19 model=sg13_lv_nmos w=1e-6 l=5e-6 ng=1 m=1 spiceprefix=X}
N 60 120 60 170 {lab=vgn}
N 20 150 20 200 {lab=vss}
N 20 120 -20 120 {lab=vss}
N -20 120 -20 200 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 160 0 0 0 {name=l47 lab=vss}
N 160 30 160 60 {lab=etap}
C {sg13g2_pr/rppd.sym} 160 90 0 0 {name=R2 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 160 120 160 200 {lab=vss}
N 160 -30 160 -100 {lab=ttap}
N 160 -100 160 -160 {lab=ttap}
N 160 -100 20 -100 {lab=ttap}
N 160 -100 240 -100 {lab=ttap}
C {sg13g2_pr/cap_cpara.sym} 240 -130 2 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 240 -160 1 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -70 0 1 {name=M43 model=sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 30 0 1 {name=M44 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l50 lab=vss}
N 320 -100 320 -130 {lab=vbn}
C {devices/lab_pin.sym} 320 -130 1 0 {name=l51 lab=vbn}
N 360 -70 360 -20 {lab=attb}
N 360 -20 360 30 {lab=attb}
N 360 -20 400 -20 {lab=attb}
C {devices/lab_pin.sym} 400 -20 0 1 {name=l52 lab=attb}
N 320 -40 320 0 {lab=gtap}
N 320 0 200 0 {lab=gtap}
N 320 60 320 200 {lab=vss}

T {CODE CELLS, Iu = 30 uA} 520 -260 0 0 0.4 0.4 {}
N 540 -120 900 -120 {lab=ta}
N 900 -120 1260 -120 {lab=ta}
N 1260 -120 1620 -120 {lab=ta}
N 1620 -120 1980 -120 {lab=ta}
N 1980 -120 2340 -120 {lab=ta}
N 2340 -120 2700 -120 {lab=ta}
N 2700 -120 3000 -120 {lab=ta}
N 3000 -120 3160 -120 {lab=ta}
N 700 -80 1060 -80 {lab=tb}
N 1060 -80 1420 -80 {lab=tb}
N 1420 -80 1780 -80 {lab=tb}
N 1780 -80 2140 -80 {lab=tb}
N 2140 -80 2500 -80 {lab=tb}
N 2500 -80 2860 -80 {lab=tb}
N 2860 -80 3060 -80 {lab=tb}
N 3060 -80 3160 -80 {lab=tb}

C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M21 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 0 0 0 {name=l15 lab=k0}
C {devices/lab_pin.sym} 540 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 1 {name=M22 model=sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 0 0 1 {name=l17 lab=kb0}
C {devices/lab_pin.sym} 700 0 0 0 {name=l18 lab=vss}
N 540 -30 540 -120 {lab=ta}
N 700 -30 700 -80 {lab=tb}
N 540 30 540 60 {lab=n0}
N 540 60 620 60 {lab=n0}
N 620 60 700 60 {lab=n0}
N 700 60 700 30 {lab=n0}
N 620 60 620 90 {lab=n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M20 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=3 spiceprefix=X}
N 580 120 580 170 {lab=vgn}
N 620 150 620 200 {lab=vss}
N 620 120 660 120 {lab=vss}
N 660 120 660 200 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M24 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 0 0 0 {name=l19 lab=k1}
C {devices/lab_pin.sym} 900 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 1 {name=M25 model=sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l21 lab=kb1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l22 lab=vss}
N 900 -30 900 -120 {lab=ta}
N 1060 -30 1060 -80 {lab=tb}
N 900 30 900 60 {lab=n1}
N 900 60 980 60 {lab=n1}
N 980 60 1060 60 {lab=n1}
N 1060 60 1060 30 {lab=n1}
N 980 60 980 90 {lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 120 0 0 {name=M23 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=6 spiceprefix=X}
N 940 120 940 170 {lab=vgn}
N 980 150 980 200 {lab=vss}
N 980 120 1020 120 {lab=vss}
N 1020 120 1020 200 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M27 model=sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l23 lab=k2}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 1 {name=M28 model=sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l25 lab=kb2}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=vss}
N 1260 -30 1260 -120 {lab=ta}
N 1420 -30 1420 -80 {lab=tb}
N 1260 30 1260 60 {lab=n2}
N 1260 60 1340 60 {lab=n2}
N 1340 60 1420 60 {lab=n2}
N 1420 60 1420 30 {lab=n2}
N 1340 60 1340 90 {lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 120 0 0 {name=M26 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=12 spiceprefix=X}
N 1300 120 1300 170 {lab=vgn}
N 1340 150 1340 200 {lab=vss}
N 1340 120 1380 120 {lab=vss}
N 1380 120 1380 200 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M30 model=sg13_lv_nmos w=8e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l27 lab=k3}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 1 {name=M31 model=sg13_lv_nmos w=8e-6 l=0.13e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l29 lab=kb3}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l30 lab=vss}
N 1620 -30 1620 -120 {lab=ta}
N 1780 -30 1780 -80 {lab=tb}
N 1620 30 1620 60 {lab=n3}
N 1620 60 1700 60 {lab=n3}
N 1700 60 1780 60 {lab=n3}
N 1780 60 1780 30 {lab=n3}
N 1700 60 1700 90 {lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 120 0 0 {name=M29 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=24 spiceprefix=X}
N 1660 120 1660 170 {lab=vgn}
N 1700 150 1700 200 {lab=vss}
N 1700 120 1740 120 {lab=vss}
N 1740 120 1740 200 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=M33 model=sg13_lv_nmos w=16e-6 l=0.13e-6 ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l31 lab=k4}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 1 {name=M34 model=sg13_lv_nmos w=16e-6 l=0.13e-6 ng=2 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l33 lab=kb4}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l34 lab=vss}
N 1980 -30 1980 -120 {lab=ta}
N 2140 -30 2140 -80 {lab=tb}
N 1980 30 1980 60 {lab=n4}
N 1980 60 2060 60 {lab=n4}
N 2060 60 2140 60 {lab=n4}
N 2140 60 2140 30 {lab=n4}
N 2060 60 2060 90 {lab=n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 120 0 0 {name=M32 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=48 spiceprefix=X}
N 2020 120 2020 170 {lab=vgn}
N 2060 150 2060 200 {lab=vss}
N 2060 120 2100 120 {lab=vss}
N 2100 120 2100 200 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 2320 0 0 0 {name=M36 model=sg13_lv_nmos w=32e-6 l=0.13e-6 ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 0 0 0 {name=l35 lab=k5}
C {devices/lab_pin.sym} 2340 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 1 {name=M37 model=sg13_lv_nmos w=32e-6 l=0.13e-6 ng=4 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l37 lab=kb5}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l38 lab=vss}
N 2340 -30 2340 -120 {lab=ta}
N 2500 -30 2500 -80 {lab=tb}
N 2340 30 2340 60 {lab=n5}
N 2340 60 2420 60 {lab=n5}
N 2420 60 2500 60 {lab=n5}
N 2500 60 2500 30 {lab=n5}
N 2420 60 2420 90 {lab=n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=M35 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=96 spiceprefix=X}
N 2380 120 2380 170 {lab=vgn}
N 2420 150 2420 200 {lab=vss}
N 2420 120 2460 120 {lab=vss}
N 2460 120 2460 200 {lab=vss}

T {EXTRA TAIL CURRENT} 2640 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 0 0 0 {name=M39 model=sg13_lv_nmos w=86e-6 l=0.13e-6 ng=10 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 2700 0 0 1 {name=l40 lab=vss}
N 2700 -30 2700 -120 {lab=ta}
N 2700 30 2700 90 {lab=nx}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 120 0 0 {name=M38 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=258 spiceprefix=X}
N 2660 120 2660 170 {lab=vgn}
N 2700 150 2700 200 {lab=vss}
N 2700 120 2740 120 {lab=vss}
N 2740 120 2740 200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 120 0 1 {name=M40 model=sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
N 2860 90 2860 -80 {lab=tb}
N 2900 120 2900 170 {lab=vgn}
N 2860 150 2860 200 {lab=vss}
N 2860 120 2820 120 {lab=vss}
N 2820 120 2820 200 {lab=vss}
T {M38: Ix = 86 Iu, keeps ia - ib positive
M39: matches the code switches' drop
M40: keeps tb defined at code 63} 2620 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -150 2 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3000 -180 1 0 {name=l41 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3060 -50 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3060 -20 3 0 {name=l42 lab=vss}
