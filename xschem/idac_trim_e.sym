v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 -100 80 -80 80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=b0 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=b1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=b2 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=b3 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=b4 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=b5 dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=p dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=n dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=vgn dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {b0} -75 -86 0 0 0.2 0.2 {}
T {b1} -75 -66 0 0 0.2 0.2 {}
T {b2} -75 -46 0 0 0.2 0.2 {}
T {b3} -75 -26 0 0 0.2 0.2 {}
T {b4} -75 -6 0 0 0.2 0.2 {}
T {b5} -75 14 0 0 0.2 0.2 {}
T {p} 75 -46 0 1 0.2 0.2 {}
T {n} 75 34 0 1 0.2 0.2 {}
T {vgn} -75 74 0 0 0.2 0.2 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
T {@symname} -60 50 0 0 0.25 0.25 {}
T {@name} 85 -135 0 0 0.25 0.25 {}
