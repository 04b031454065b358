v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {BRANCH A, FLIP-FLOP} 760 -800 0 0 0.4 0.4 {}
T {BRANCH B, LATCH AND FLIP-FLOP} 760 300 0 0 0.4 0.4 {}
T {outputs carry the wire to the c2c} 1500 -760 0 0 0.2 0.2 {}
C {devices/ipin.sym} 560 -20 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} 560 20 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} 560 120 0 0 {name=p3 lab=cp}
C {devices/ipin.sym} 560 160 0 0 {name=p4 lab=cn}
C {devices/opin.sym} 1700 -660 0 0 {name=p5 lab=ap}
C {devices/opin.sym} 1700 -640 0 0 {name=p6 lab=an}
C {devices/opin.sym} 2000 440 0 0 {name=p7 lab=bp}
C {devices/opin.sym} 2000 460 0 0 {name=p8 lab=bn}
C {devices/ipin.sym} 560 200 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} 560 -120 0 1 {name=p10 lab=vcc}
C {devices/iopin.sym} 560 -80 0 1 {name=p11 lab=vss}
C {devices/lab_pin.sym} 560 120 0 1 {name=l1 lab=cp}
C {devices/lab_pin.sym} 560 160 0 1 {name=l2 lab=cn}
C {devices/lab_pin.sym} 560 200 0 1 {name=l3 lab=vbn}
N 560 -120 600 -120 {lab=vcc}
N 560 -80 600 -80 {lab=vss}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l4 lab=vcc}
C {devices/lab_pin.sym} 600 -80 0 1 {name=l5 lab=vss}
N 560 -20 680 -20 {lab=dp}
N 560 20 660 20 {lab=dn}
N 680 -20 680 -660 {lab=dp}
N 680 -20 680 440 {lab=dp}
N 660 20 660 -640 {lab=dn}
N 660 20 660 460 {lab=dn}
N 680 -660 1000 -660 {lab=dp}
N 660 -640 1000 -640 {lab=dn}
C {xschem/demux2_2g_latch.sym} 1100 -600 0 0 {name=xam}
C {devices/lab_pin.sym} 1000 -580 0 0 {name=l6 lab=cn}
C {devices/lab_pin.sym} 1000 -560 0 0 {name=l7 lab=cp}
C {devices/lab_pin.sym} 1000 -520 0 0 {name=l8 lab=vbn}
C {devices/lab_pin.sym} 1100 -720 3 0 {name=l9 lab=vcc}
C {devices/lab_pin.sym} 1100 -480 1 0 {name=l10 lab=vss}
N 1200 -660 1240 -660 {lab=am_p}
N 1240 -660 1300 -660 {lab=am_p}
N 1200 -640 1260 -640 {lab=am_n}
N 1260 -640 1300 -640 {lab=am_n}
C {sg13g2_pr/cap_cpara.sym} 1240 -690 2 0 {name=Camp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1240 -720 3 0 {name=l11 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 -610 0 0 {name=Camn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1260 -580 1 0 {name=l12 lab=vss}
C {devices/lab_wire.sym} 1220 -660 0 0 {name=l13 lab=am_p}
C {devices/lab_wire.sym} 1230 -640 0 1 {name=l14 lab=am_n}
C {xschem/demux2_2g_latch.sym} 1400 -600 0 0 {name=xas}
C {devices/lab_pin.sym} 1300 -580 0 0 {name=l15 lab=cp}
C {devices/lab_pin.sym} 1300 -560 0 0 {name=l16 lab=cn}
C {devices/lab_pin.sym} 1300 -520 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 1400 -720 3 0 {name=l18 lab=vcc}
C {devices/lab_pin.sym} 1400 -480 1 0 {name=l19 lab=vss}
N 1500 -660 1540 -660 {lab=ap}
N 1540 -660 1700 -660 {lab=ap}
N 1500 -640 1560 -640 {lab=an}
N 1560 -640 1700 -640 {lab=an}
C {sg13g2_pr/cap_cpara.sym} 1540 -690 2 0 {name=Casp model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1540 -720 3 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 -610 0 0 {name=Casn model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1560 -580 1 0 {name=l21 lab=vss}
N 680 440 1000 440 {lab=dp}
N 660 460 1000 460 {lab=dn}
C {xschem/demux2_2g_latch.sym} 1100 500 0 0 {name=xbh}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l22 lab=cp}
C {devices/lab_pin.sym} 1000 540 0 0 {name=l23 lab=cn}
C {devices/lab_pin.sym} 1000 580 0 0 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 1100 380 3 0 {name=l25 lab=vcc}
C {devices/lab_pin.sym} 1100 620 1 0 {name=l26 lab=vss}
N 1200 440 1240 440 {lab=bh_p}
N 1240 440 1300 440 {lab=bh_p}
N 1200 460 1260 460 {lab=bh_n}
N 1260 460 1300 460 {lab=bh_n}
C {sg13g2_pr/cap_cpara.sym} 1240 410 2 0 {name=Cbhp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1240 380 3 0 {name=l27 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 490 0 0 {name=Cbhn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1260 520 1 0 {name=l28 lab=vss}
C {devices/lab_wire.sym} 1220 440 0 0 {name=l29 lab=bh_p}
C {devices/lab_wire.sym} 1230 460 0 1 {name=l30 lab=bh_n}
C {xschem/demux2_2g_latch.sym} 1400 500 0 0 {name=xbm}
C {devices/lab_pin.sym} 1300 520 0 0 {name=l31 lab=cn}
C {devices/lab_pin.sym} 1300 540 0 0 {name=l32 lab=cp}
C {devices/lab_pin.sym} 1300 580 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 1400 380 3 0 {name=l34 lab=vcc}
C {devices/lab_pin.sym} 1400 620 1 0 {name=l35 lab=vss}
N 1500 440 1540 440 {lab=bm_p}
N 1540 440 1600 440 {lab=bm_p}
N 1500 460 1560 460 {lab=bm_n}
N 1560 460 1600 460 {lab=bm_n}
C {sg13g2_pr/cap_cpara.sym} 1540 410 2 0 {name=Cbmp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1540 380 3 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 490 0 0 {name=Cbmn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1560 520 1 0 {name=l37 lab=vss}
C {devices/lab_wire.sym} 1520 440 0 0 {name=l38 lab=bm_p}
C {devices/lab_wire.sym} 1530 460 0 1 {name=l39 lab=bm_n}
C {xschem/demux2_2g_latch.sym} 1700 500 0 0 {name=xbs}
C {devices/lab_pin.sym} 1600 520 0 0 {name=l40 lab=cp}
C {devices/lab_pin.sym} 1600 540 0 0 {name=l41 lab=cn}
C {devices/lab_pin.sym} 1600 580 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 1700 380 3 0 {name=l43 lab=vcc}
C {devices/lab_pin.sym} 1700 620 1 0 {name=l44 lab=vss}
N 1800 440 1840 440 {lab=bp}
N 1840 440 2000 440 {lab=bp}
N 1800 460 1860 460 {lab=bn}
N 1860 460 2000 460 {lab=bn}
C {sg13g2_pr/cap_cpara.sym} 1840 410 2 0 {name=Cbsp model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1840 380 3 0 {name=l45 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 490 0 0 {name=Cbsn model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1860 520 1 0 {name=l46 lab=vss}
