v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=padp}
C {devices/ipin.sym} 520 -60 1 0 {name=p2 lab=padn}
C {devices/ipin.sym} 780 -60 1 0 {name=p3 lab=tapp}
C {devices/ipin.sym} 1500 0 0 1 {name=p4 lab=tapn}
C {devices/opin.sym} 3020 -280 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 3220 -320 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} 2380 240 1 0 {name=p7 lab=ta}
C {devices/iopin.sym} 2740 240 1 0 {name=p8 lab=tb}
C {devices/iopin.sym} 200 280 1 0 {name=p9 lab=tpad}
C {devices/iopin.sym} 1100 280 1 0 {name=p10 lab=ttap}
C {devices/ipin.sym} 1780 160 3 0 {name=p11 lab=vbn}
C {devices/ipin.sym} -200 -440 0 0 {name=p12 lab=vgn}
C {devices/iopin.sym} 1560 -480 0 1 {name=p13 lab=vcc}
C {devices/iopin.sym} -200 -400 0 1 {name=p14 lab=vdd}
C {devices/iopin.sym} -200 -360 0 1 {name=p15 lab=vss}
T {vgn and vdd are not used in this cell} -200 -500 0 0 0.2 0.2 {}

T {PAD PAIR} 60 -280 0 0 0.4 0.4 {}
N -200 0 -120 0 {lab=padp}
N -120 0 80 0 {lab=padp}
N -120 0 -120 120 {lab=padp}
C {sg13g2_pr/npn13G2.sym} -100 120 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -80 120 0 1 {name=l1 lab=vss}
T {off device, its Cbc
cancels that of Q2} -240 200 0 0 0.2 0.2 {}
N -80 150 -80 180 {lab=padp}
N -80 180 -120 180 {lab=padp}
N -120 180 -120 120 {lab=padp}
N -80 90 -80 -120 {lab=xb}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 0 0 1 {name=l2 lab=vss}
T {0.25 mA a side
from vga_dac} 130 -90 0 0 0.2 0.2 {}
N 120 -30 120 -160 {lab=xa}
N 120 30 120 60 {lab=ep1}
C {sg13g2_pr/rppd.sym} 120 90 0 0 {name=R1 w=2e-6 l=1.26e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
T {200 ohm, 9% compression
at 75 mV a side} -60 60 0 0 0.2 0.2 {}
N 120 120 120 160 {lab=tpad}
N 120 160 200 160 {lab=tpad}
N 200 160 280 160 {lab=tpad}
N 280 160 280 120 {lab=tpad}
C {sg13g2_pr/rppd.sym} 280 90 0 0 {name=R2 w=2e-6 l=1.26e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 280 60 280 30 {lab=ep2}
C {sg13g2_pr/npn13G2.sym} 300 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l3 lab=vss}
N 280 -30 280 -120 {lab=xb}
N 320 0 520 0 {lab=padn}
N 520 0 520 -60 {lab=padn}
N 520 0 520 120 {lab=padn}
C {sg13g2_pr/npn13G2.sym} 500 120 0 1 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 480 120 0 0 {name=l4 lab=vss}
N 480 150 480 180 {lab=padn}
N 480 180 520 180 {lab=padn}
N 520 180 520 120 {lab=padn}
N 480 90 480 -160 {lab=xa}
N 200 160 200 200 {lab=tpad}
N 200 200 200 280 {lab=tpad}
N 200 200 240 200 {lab=tpad}
C {sg13g2_pr/cap_cpara.sym} 240 230 0 0 {name=C7 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 240 260 3 0 {name=l5 lab=vss}

T {TAP PAIR, 10 dB DOWN} 940 -280 0 0 0.4 0.4 {}
N 780 -60 780 0 {lab=tapp}
N 780 0 980 0 {lab=tapp}
N 780 0 780 120 {lab=tapp}
C {sg13g2_pr/npn13G2.sym} 800 120 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 120 0 1 {name=l6 lab=vss}
N 820 150 820 180 {lab=tapp}
N 820 180 780 180 {lab=tapp}
N 780 180 780 120 {lab=tapp}
N 820 90 820 -120 {lab=xb}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l7 lab=vss}
N 1020 -30 1020 -160 {lab=xa}
N 1020 30 1020 60 {lab=et1}
C {sg13g2_pr/rppd.sym} 1020 90 0 0 {name=R3 w=2e-6 l=1.26e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 1020 120 1020 160 {lab=ttap}
N 1020 160 1100 160 {lab=ttap}
N 1100 160 1180 160 {lab=ttap}
N 1180 160 1180 120 {lab=ttap}
C {sg13g2_pr/rppd.sym} 1180 90 0 0 {name=R4 w=2e-6 l=1.26e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 1180 60 1180 30 {lab=et2}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l8 lab=vss}
N 1180 -30 1180 -120 {lab=xb}
N 1220 0 1420 0 {lab=tapn}
N 1420 0 1500 0 {lab=tapn}
N 1420 0 1420 120 {lab=tapn}
C {sg13g2_pr/npn13G2.sym} 1400 120 0 1 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l9 lab=vss}
N 1380 150 1380 180 {lab=tapn}
N 1380 180 1420 180 {lab=tapn}
N 1420 180 1420 120 {lab=tapn}
N 1380 90 1380 -160 {lab=xa}
N 1100 160 1100 200 {lab=ttap}
N 1100 200 1100 280 {lab=ttap}
N 1100 200 1140 200 {lab=ttap}
C {sg13g2_pr/cap_cpara.sym} 1140 230 0 0 {name=C8 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1140 260 3 0 {name=l10 lab=vss}

T {DIODE NODES} 1620 -560 0 0 0.4 0.4 {}
N 120 -160 480 -160 {lab=xa}
N 480 -160 1020 -160 {lab=xa}
N 1020 -160 1380 -160 {lab=xa}
N 1380 -160 1660 -160 {lab=xa}
N 1660 -160 1700 -160 {lab=xa}
N 1700 -160 2040 -160 {lab=xa}
N 2040 -160 2240 -160 {lab=xa}
N 2240 -160 2880 -160 {lab=xa}
C {devices/lab_wire.sym} 480 -160 0 0 {name=l27 lab=xa}
N -80 -120 280 -120 {lab=xb}
N 280 -120 820 -120 {lab=xb}
N 820 -120 1180 -120 {lab=xb}
N 1180 -120 1860 -120 {lab=xb}
N 1860 -120 1900 -120 {lab=xb}
N 1900 -120 2100 -120 {lab=xb}
N 2100 -120 2560 -120 {lab=xb}
C {devices/lab_wire.sym} 280 -120 0 0 {name=l28 lab=xb}
N 1560 -480 1660 -480 {lab=vcc}
N 1660 -480 1900 -480 {lab=vcc}
N 1900 -480 2320 -480 {lab=vcc}
N 2320 -480 2800 -480 {lab=vcc}
C {sg13g2_pr/npn13G2.sym} 1640 -260 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1660 -260 0 1 {name=l11 lab=vss}
N 1620 -260 1620 -320 {lab=vcc}
N 1620 -320 1660 -320 {lab=vcc}
N 1660 -320 1660 -290 {lab=vcc}
N 1660 -320 1660 -480 {lab=vcc}
N 1660 -230 1660 -160 {lab=xa}
C {sg13g2_pr/npn13G2.sym} 1920 -260 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1900 -260 0 0 {name=l12 lab=vss}
N 1940 -260 1940 -320 {lab=vcc}
N 1940 -320 1900 -320 {lab=vcc}
N 1900 -320 1900 -290 {lab=vcc}
N 1900 -320 1900 -480 {lab=vcc}
N 1900 -230 1900 -120 {lab=xb}
T {predistortion diodes} 1720 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2040 -190 2 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2040 -220 1 0 {name=l13 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -90 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2100 -60 3 0 {name=l14 lab=vss}
N 1700 -160 1700 -100 {lab=xa}
C {sg13g2_pr/rppd.sym} 1700 -70 0 0 {name=R9 w=1e-6 l=1.3e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
T {0.2 V keeps Q11
under 1.6 V at fast} 1540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 -10 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 -10 0 1 {name=l15 lab=vss}
T {0.5 mA standing current limits the quad
drive to x = 1/3, so the CTLE is never overdriven} 1560 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 50 0 0 {name=R7 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 80 3 0 {name=l16 lab=vss}
N 1860 -120 1860 -100 {lab=xb}
C {sg13g2_pr/rppd.sym} 1860 -70 0 0 {name=R10 w=1e-6 l=1.3e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1880 -10 0 1 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1860 -10 0 0 {name=l17 lab=vss}
C {sg13g2_pr/rppd.sym} 1860 50 0 0 {name=R8 w=1e-6 l=0.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 80 3 0 {name=l18 lab=vss}
N 1660 -10 1660 120 {lab=vbn}
N 1660 120 1780 120 {lab=vbn}
N 1780 120 1900 120 {lab=vbn}
N 1900 120 1900 -10 {lab=vbn}
N 1780 120 1780 160 {lab=vbn}

T {QUAD} 2500 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2320 -390 0 0 {name=R5 w=2e-6 l=1.45e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
T {224 ohm, CM at
VCC - 0.5 V} 2190 -420 0 0 0.2 0.2 {}
N 2320 -420 2320 -480 {lab=vcc}
N 2320 -360 2320 -280 {lab=outp}
C {sg13g2_pr/rppd.sym} 2800 -390 0 0 {name=R6 w=2e-6 l=1.45e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 2800 -420 2800 -480 {lab=vcc}
N 2800 -360 2800 -320 {lab=outn}
N 2320 -280 2680 -280 {lab=outp}
N 2680 -280 2900 -280 {lab=outp}
N 2900 -280 3020 -280 {lab=outp}
N 2440 -320 2800 -320 {lab=outn}
N 2800 -320 3140 -320 {lab=outn}
N 3140 -320 3220 -320 {lab=outn}
C {sg13g2_pr/cap_cpara.sym} 2900 -250 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2900 -220 3 0 {name=l19 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3140 -290 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3140 -260 3 0 {name=l20 lab=vss}
N 2320 -30 2320 -280 {lab=outp}
N 2440 -30 2440 -320 {lab=outn}
N 2680 -30 2680 -280 {lab=outp}
N 2800 -30 2800 -320 {lab=outn}
N 2240 -160 2240 0 {lab=xa}
N 2240 0 2280 0 {lab=xa}
N 2880 -160 2880 0 {lab=xa}
N 2880 0 2840 0 {lab=xa}
N 2560 -120 2560 0 {lab=xb}
N 2560 0 2480 0 {lab=xb}
N 2560 0 2640 0 {lab=xb}
C {sg13g2_pr/npn13G2.sym} 2300 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l21 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2460 0 0 1 {name=Q7 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 2440 0 0 0 {name=l22 lab=vss}
T {ia pair, Nx=4 keeps the
ohmic drop well under VT} 2260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2660 0 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 2680 0 0 1 {name=l23 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2820 0 0 1 {name=Q10 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 2800 0 0 0 {name=l24 lab=vss}
T {ib pair, cross-coupled} 2660 280 0 0 0.2 0.2 {}
N 2320 30 2320 80 {lab=ta}
N 2320 80 2380 80 {lab=ta}
N 2380 80 2440 80 {lab=ta}
N 2440 80 2440 30 {lab=ta}
N 2380 80 2380 140 {lab=ta}
N 2380 140 2380 240 {lab=ta}
N 2380 140 2440 140 {lab=ta}
C {sg13g2_pr/cap_cpara.sym} 2440 170 0 0 {name=C5 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 2440 200 3 0 {name=l25 lab=vss}
N 2680 30 2680 80 {lab=tb}
N 2680 80 2740 80 {lab=tb}
N 2740 80 2800 80 {lab=tb}
N 2800 80 2800 30 {lab=tb}
N 2740 80 2740 140 {lab=tb}
N 2740 140 2740 240 {lab=tb}
N 2740 140 2800 140 {lab=tb}
C {sg13g2_pr/cap_cpara.sym} 2800 170 0 0 {name=C6 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 2800 200 3 0 {name=l26 lab=vss}
