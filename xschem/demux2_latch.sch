v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {CML LATCH, 4 GHZ STAGE} 0 -400 0 0 0.4 0.4 {}
T {tracks while ckp is high,
holds while ckn is high} 540 140 0 0 0.2 0.2 {}
T {short emitter resistor,
tail about 0.5 mA} 360 320 0 0 0.2 0.2 {}
T {shared top lifts the common
mode to vcc - 0.2 V} 220 -290 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -320 0 1 {name=p1 lab=vcc}
C {devices/ipin.sym} 0 0 0 0 {name=p2 lab=dp}
C {devices/ipin.sym} 0 -50 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=ckp}
C {devices/ipin.sym} 620 120 0 1 {name=p5 lab=ckn}
C {devices/opin.sym} 640 -110 0 0 {name=p6 lab=qp}
C {devices/opin.sym} 640 -70 0 0 {name=p7 lab=qn}
C {devices/ipin.sym} 0 240 0 0 {name=p8 lab=vbn}
C {devices/iopin.sym} 0 400 0 1 {name=p9 lab=vss}
N 0 -320 170 -320 {lab=vcc}
N 170 -320 170 -290 {lab=vcc}
C {sg13g2_pr/rppd.sym} 170 -260 0 0 {name=Rc w=2e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 170 -230 170 -210 {lab=top}
N 120 -210 170 -210 {lab=top}
N 170 -210 220 -210 {lab=top}
N 120 -210 120 -190 {lab=top}
N 220 -210 220 -190 {lab=top}
C {devices/lab_wire.sym} 150 -210 0 0 {name=l1 lab=top}
C {sg13g2_pr/rppd.sym} 120 -160 0 0 {name=Rn w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 220 -160 0 0 {name=Rp w=1e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 120 -130 120 -70 {lab=qn}
N 120 -70 120 -30 {lab=qn}
N 220 -130 220 -110 {lab=qp}
N 220 -110 220 -30 {lab=qp}
N 120 -70 420 -70 {lab=qn}
N 420 -70 460 -70 {lab=qn}
N 460 -70 640 -70 {lab=qn}
N 420 -70 420 -30 {lab=qn}
N 460 -70 460 0 {lab=qn}
N 460 0 480 0 {lab=qn}
N 220 -110 360 -110 {lab=qp}
N 360 -110 520 -110 {lab=qp}
N 520 -110 640 -110 {lab=qp}
N 520 -110 520 -30 {lab=qp}
N 360 -110 360 0 {lab=qp}
N 360 0 380 0 {lab=qp}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 0 0 1 {name=l2 lab=vss}
N 0 0 80 0 {lab=dp}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=vss}
N 0 -50 150 -50 {lab=dn}
N 150 -50 150 0 {lab=dn}
N 150 0 180 0 {lab=dn}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 0 0 1 {name=l5 lab=vss}
N 120 30 120 60 {lab=et}
N 120 60 170 60 {lab=et}
N 220 30 220 60 {lab=et}
N 220 60 170 60 {lab=et}
N 170 60 170 90 {lab=et}
C {devices/lab_wire.sym} 150 60 0 0 {name=l6 lab=et}
N 420 30 420 60 {lab=eh}
N 420 60 470 60 {lab=eh}
N 520 30 520 60 {lab=eh}
N 520 60 470 60 {lab=eh}
N 470 60 470 90 {lab=eh}
C {devices/lab_wire.sym} 450 60 0 0 {name=l7 lab=eh}
C {sg13g2_pr/npn13G2.sym} 150 120 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 170 120 0 1 {name=l8 lab=vss}
N 0 120 130 120 {lab=ckp}
C {sg13g2_pr/npn13G2.sym} 490 120 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 470 120 0 0 {name=l9 lab=vss}
N 620 120 510 120 {lab=ckn}
N 170 150 170 180 {lab=tail}
N 170 180 320 180 {lab=tail}
N 470 150 470 180 {lab=tail}
N 470 180 320 180 {lab=tail}
N 320 180 320 210 {lab=tail}
C {devices/lab_wire.sym} 250 180 0 0 {name=l10 lab=tail}
C {sg13g2_pr/npn13G2.sym} 300 240 0 0 {name=Qt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 240 0 1 {name=l11 lab=vss}
N 0 240 280 240 {lab=vbn}
N 320 270 320 300 {lab=te}
C {devices/lab_wire.sym} 320 285 3 0 {name=l12 lab=te}
C {sg13g2_pr/rppd.sym} 320 330 0 0 {name=Rt w=1e-06 l=5e-07 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 320 360 320 400 {lab=vss}
N 0 400 320 400 {lab=vss}
