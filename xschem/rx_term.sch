v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {PADP SIDE} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CPADP model=cap_cmim w=9.4e-6 l=9.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=padp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {134 fF, with ESD and wire about 200 fF} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 0 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 lab=padp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 440 0 0 0 {name=DUPP model=diodevdd_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=vcc}
C {devices/lab_pin.sym} 440 30 0 0 {name=l6 lab=padp}
C {devices/lab_pin.sym} 410 0 0 0 {name=l7 lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 660 0 0 0 {name=DDNP model=diodevss_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 630 0 0 0 {name=l8 lab=vcc}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=padp}
C {devices/lab_pin.sym} 660 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=RTOPP w=10e-6 l=1.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 150 0 0 {name=l11 lab=padp}
C {devices/lab_pin.sym} 0 210 0 0 {name=l12 lab=tapp}
T {34 ohm} -40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 180 0 0 {name=RBOTP w=20e-6 l=0.96e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 150 0 0 {name=l13 lab=tapp}
C {devices/lab_pin.sym} 220 210 0 0 {name=l14 lab=vterm}
T {16 ohm, so the tap is 10 dB down} 180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 180 0 0 {name=CWTP model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 440 150 0 0 {name=l15 lab=tapp}
C {devices/lab_pin.sym} 440 210 0 0 {name=l16 lab=vss}
T {PADN SIDE} 960 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CPADN model=cap_cmim w=9.4e-6 l=9.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l17 lab=padn}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l18 lab=vss}
T {134 fF, with ESD and wire about 200 fF} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1220 0 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 lab=padn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 1440 0 0 0 {name=DUPN model=diodevdd_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l21 lab=vcc}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l22 lab=padn}
C {devices/lab_pin.sym} 1410 0 0 0 {name=l23 lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 1660 0 0 0 {name=DDNN model=diodevss_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l24 lab=vcc}
C {devices/lab_pin.sym} 1660 -30 0 0 {name=l25 lab=padn}
C {devices/lab_pin.sym} 1660 30 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 180 0 0 {name=RTOPN w=10e-6 l=1.04e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l27 lab=padn}
C {devices/lab_pin.sym} 1000 210 0 0 {name=l28 lab=tapn}
T {34 ohm} 960 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 180 0 0 {name=RBOTN w=20e-6 l=0.96e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l29 lab=tapn}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l30 lab=vterm}
T {16 ohm, so the tap is 10 dB down} 1180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 180 0 0 {name=CWTN model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1440 150 0 0 {name=l31 lab=tapn}
C {devices/lab_pin.sym} 1440 210 0 0 {name=l32 lab=vss}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=padp}
C {devices/iopin.sym} -280 -400 0 0 {name=p2 lab=padn}
C {devices/opin.sym} -160 -400 0 0 {name=p3 lab=tapp}
C {devices/opin.sym} -40 -400 0 0 {name=p4 lab=tapn}
C {devices/iopin.sym} 80 -400 0 0 {name=p5 lab=vterm}
C {devices/iopin.sym} 200 -400 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} 320 -400 0 0 {name=p7 lab=vss}
