v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -120 0 0 1 {name=p1 lab=padp}
C {devices/iopin.sym} 1080 0 0 1 {name=p2 lab=padn}
C {devices/opin.sym} 960 120 0 0 {name=p3 lab=tapp}
C {devices/opin.sym} 2160 120 0 0 {name=p4 lab=tapn}
C {devices/iopin.sym} 1280 360 1 0 {name=p5 lab=vterm}
C {devices/iopin.sym} -120 -240 0 1 {name=p6 lab=vcc}
C {devices/iopin.sym} -120 -200 0 1 {name=p7 lab=vss}
T {PADP} 0 -200 0 0 0.4 0.4 {}
N -120 0 40 0 {lab=padp}
N 40 0 200 0 {lab=padp}
N 200 0 360 0 {lab=padp}
N 360 0 520 0 {lab=padp}
N 520 0 680 0 {lab=padp}
C {sg13g2_pr/diodevdd_2kv.sym} 40 -30 0 0 {name=DUPP model=diodevdd_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 -60 1 0 {name=l1 lab=vcc}
C {devices/lab_pin.sym} 10 -30 0 0 {name=l2 lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 200 30 0 0 {name=DDNP model=diodevss_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 30 0 0 {name=l3 lab=vcc}
C {devices/lab_pin.sym} 200 60 3 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 30 0 0 {name=CPADP model=cap_cmim w=9.4e-6 l=9.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 60 3 0 {name=l5 lab=vss}
T {134 fF, with ESD and
wire about 200 fF} 300 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 30 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 520 60 3 0 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 680 30 0 0 {name=RTOPP w=10e-6 l=1.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
T {34 ohm} 610 20 0 0 0.2 0.2 {}
N 680 60 680 120 {lab=tapp}
N 680 120 680 180 {lab=tapp}
N 680 120 840 120 {lab=tapp}
N 840 120 960 120 {lab=tapp}
C {sg13g2_pr/cap_cpara.sym} 840 150 0 0 {name=CWTP model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 840 180 3 0 {name=l7 lab=vss}
C {sg13g2_pr/rppd.sym} 680 210 0 0 {name=RBOTP w=20e-6 l=0.96e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
T {16 ohm, so the tap
is 10 dB down} 560 200 0 0 0.2 0.2 {}
N 680 240 680 300 {lab=vterm}
N 680 300 1280 300 {lab=vterm}
N 1280 300 1880 300 {lab=vterm}
N 1280 300 1280 360 {lab=vterm}
T {PADN} 1200 -200 0 0 0.4 0.4 {}
N 1080 0 1240 0 {lab=padn}
N 1240 0 1400 0 {lab=padn}
N 1400 0 1560 0 {lab=padn}
N 1560 0 1720 0 {lab=padn}
N 1720 0 1880 0 {lab=padn}
C {sg13g2_pr/diodevdd_2kv.sym} 1240 -30 0 0 {name=DUPN model=diodevdd_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -60 1 0 {name=l8 lab=vcc}
C {devices/lab_pin.sym} 1210 -30 0 0 {name=l9 lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 1400 30 0 0 {name=DDNN model=diodevss_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1370 30 0 0 {name=l10 lab=vcc}
C {devices/lab_pin.sym} 1400 60 3 0 {name=l11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 30 0 0 {name=CPADN model=cap_cmim w=9.4e-6 l=9.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 60 3 0 {name=l12 lab=vss}
T {134 fF, with ESD and
wire about 200 fF} 1500 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 30 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1720 60 3 0 {name=l13 lab=vss}
C {sg13g2_pr/rppd.sym} 1880 30 0 0 {name=RTOPN w=10e-6 l=1.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
T {34 ohm} 1810 20 0 0 0.2 0.2 {}
N 1880 60 1880 120 {lab=tapn}
N 1880 120 1880 180 {lab=tapn}
N 1880 120 2040 120 {lab=tapn}
N 2040 120 2160 120 {lab=tapn}
C {sg13g2_pr/cap_cpara.sym} 2040 150 0 0 {name=CWTN model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2040 180 3 0 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 1880 210 0 0 {name=RBOTN w=20e-6 l=0.96e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
T {16 ohm, so the tap
is 10 dB down} 1760 200 0 0 0.2 0.2 {}
N 1880 240 1880 300 {lab=vterm}
