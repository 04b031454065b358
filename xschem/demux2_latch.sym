v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=dp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=dn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ckp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ckn dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=qp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=qn dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vcc dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {dp} -75 -66 0 0 0.2 0.2 {}
T {dn} -75 -46 0 0 0.2 0.2 {}
T {ckp} -75 14 0 0 0.2 0.2 {}
T {ckn} -75 34 0 0 0.2 0.2 {}
T {vbn} -75 74 0 0 0.2 0.2 {}
T {qp} 75 -66 0 1 0.2 0.2 {}
T {qn} 75 -46 0 1 0.2 0.2 {}
T {vcc} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 83 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.25 0.25 {}
