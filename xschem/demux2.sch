v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {FRONT LATCH ON THE 8 GHZ CLOCK} 0 -400 0 0 0.4 0.4 {}
T {1 mA front latch, open
while the data latch holds} 540 140 0 0 0.2 0.2 {}
T {two tail units, twice the
current of a demux latch} 360 320 0 0 0.2 0.2 {}
T {BRANCH A, FLIP-FLOP} 760 -800 0 0 0.4 0.4 {}
T {BRANCH B, LATCH AND FLIP-FLOP} 760 300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} 0 -50 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=ckp}
C {devices/ipin.sym} 620 120 0 1 {name=p4 lab=ckn}
C {devices/ipin.sym} 0 520 0 0 {name=p5 lab=cp}
C {devices/ipin.sym} 0 560 0 0 {name=p6 lab=cn}
C {devices/opin.sym} 1700 -660 0 0 {name=p7 lab=ap}
C {devices/opin.sym} 1700 -640 0 0 {name=p8 lab=an}
C {devices/opin.sym} 2000 440 0 0 {name=p9 lab=bp}
C {devices/opin.sym} 2000 460 0 0 {name=p10 lab=bn}
C {devices/ipin.sym} 0 240 0 0 {name=p11 lab=vbn}
C {devices/iopin.sym} 0 -320 0 1 {name=p12 lab=vcc}
C {devices/iopin.sym} 0 400 0 1 {name=p13 lab=vss}
C {devices/lab_pin.sym} 0 520 0 1 {name=l40 lab=cp}
C {devices/lab_pin.sym} 0 560 0 1 {name=l41 lab=cn}
N 0 -320 170 -320 {lab=vcc}
N 170 -320 170 -290 {lab=vcc}
C {sg13g2_pr/rppd.sym} 170 -260 0 0 {name=Rfc w=4e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 170 -230 170 -210 {lab=f_top}
N 120 -210 170 -210 {lab=f_top}
N 170 -210 220 -210 {lab=f_top}
N 120 -210 120 -190 {lab=f_top}
N 220 -210 220 -190 {lab=f_top}
C {devices/lab_wire.sym} 150 -210 0 0 {name=l1 lab=f_top}
C {sg13g2_pr/rppd.sym} 120 -160 0 0 {name=Rfn w=2e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 220 -160 0 0 {name=Rfp w=2e-06 l=1.27e-06 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 120 -130 120 -70 {lab=fn}
N 120 -70 120 -30 {lab=fn}
N 220 -130 220 -110 {lab=fp}
N 220 -110 220 -30 {lab=fp}
N 120 -70 420 -70 {lab=fn}
N 420 -70 460 -70 {lab=fn}
N 460 -70 660 -70 {lab=fn}
N 420 -70 420 -30 {lab=fn}
N 460 -70 460 0 {lab=fn}
N 460 0 480 0 {lab=fn}
N 220 -110 360 -110 {lab=fp}
N 360 -110 520 -110 {lab=fp}
N 520 -110 680 -110 {lab=fp}
N 520 -110 520 -30 {lab=fp}
N 360 -110 360 0 {lab=fp}
N 360 0 380 0 {lab=fp}
C {devices/lab_wire.sym} 600 -110 0 0 {name=l2 lab=fp}
C {devices/lab_wire.sym} 600 -70 0 0 {name=l3 lab=fn}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Qf1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
N 0 0 80 0 {lab=dp}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Qf2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l5 lab=vss}
N 0 -50 150 -50 {lab=dn}
N 150 -50 150 0 {lab=dn}
N 150 0 180 0 {lab=dn}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Qf3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Qf4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 0 0 1 {name=l7 lab=vss}
N 120 30 120 60 {lab=f_et}
N 120 60 170 60 {lab=f_et}
N 220 30 220 60 {lab=f_et}
N 220 60 170 60 {lab=f_et}
N 170 60 170 90 {lab=f_et}
C {devices/lab_wire.sym} 150 60 0 0 {name=l8 lab=f_et}
N 420 30 420 60 {lab=f_eh}
N 420 60 470 60 {lab=f_eh}
N 520 30 520 60 {lab=f_eh}
N 520 60 470 60 {lab=f_eh}
N 470 60 470 90 {lab=f_eh}
C {devices/lab_wire.sym} 450 60 0 0 {name=l9 lab=f_eh}
C {sg13g2_pr/npn13G2.sym} 150 120 0 0 {name=Qf5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 170 120 0 1 {name=l10 lab=vss}
N 0 120 130 120 {lab=ckp}
C {sg13g2_pr/npn13G2.sym} 490 120 0 1 {name=Qf6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 470 120 0 0 {name=l11 lab=vss}
N 620 120 510 120 {lab=ckn}
N 170 150 170 180 {lab=f_tail}
N 170 180 320 180 {lab=f_tail}
N 470 150 470 180 {lab=f_tail}
N 470 180 320 180 {lab=f_tail}
N 320 180 320 210 {lab=f_tail}
C {devices/lab_wire.sym} 250 180 0 0 {name=l12 lab=f_tail}
C {sg13g2_pr/npn13G2.sym} 300 240 0 0 {name=Qft model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 320 240 0 1 {name=l13 lab=vss}
N 0 240 280 240 {lab=vbn}
N 320 270 320 300 {lab=f_te}
C {devices/lab_wire.sym} 320 285 3 0 {name=l14 lab=f_te}
C {sg13g2_pr/rppd.sym} 320 330 0 0 {name=Rft w=1e-06 l=5e-07 model=rppd body=vss b=0 m=2 spiceprefix=X}
N 320 360 320 400 {lab=vss}
N 0 400 320 400 {lab=vss}
N 680 -110 680 200 {lab=fp}
N 680 200 680 440 {lab=fp}
N 680 -110 680 -660 {lab=fp}
N 660 -70 660 300 {lab=fn}
N 660 300 660 460 {lab=fn}
N 660 -70 660 -640 {lab=fn}
N 680 200 740 200 {lab=fp}
C {sg13g2_pr/cap_cpara.sym} 740 230 0 0 {name=Cfp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 740 260 0 1 {name=l15 lab=vss}
N 660 300 600 300 {lab=fn}
C {sg13g2_pr/cap_cpara.sym} 600 330 0 0 {name=Cfn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 600 360 0 0 {name=l16 lab=vss}
N 680 -660 1000 -660 {lab=fp}
N 660 -640 1000 -640 {lab=fn}
C {xschem/demux2_latch.sym} 1100 -600 0 0 {name=xam}
C {devices/lab_pin.sym} 1000 -580 0 0 {name=l17 lab=cn}
C {devices/lab_pin.sym} 1000 -560 0 0 {name=l18 lab=cp}
C {devices/lab_pin.sym} 1000 -520 0 0 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 1100 -720 3 0 {name=l20 lab=vcc}
C {devices/lab_pin.sym} 1100 -480 1 0 {name=l21 lab=vss}
N 1200 -660 1240 -660 {lab=am_p}
N 1240 -660 1300 -660 {lab=am_p}
N 1200 -640 1260 -640 {lab=am_n}
N 1260 -640 1300 -640 {lab=am_n}
C {sg13g2_pr/cap_cpara.sym} 1240 -690 2 0 {name=Camp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1240 -720 3 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 -610 0 0 {name=Camn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1260 -580 1 0 {name=l23 lab=vss}
C {devices/lab_wire.sym} 1220 -660 0 0 {name=l24 lab=am_p}
C {devices/lab_wire.sym} 1230 -640 0 1 {name=l25 lab=am_n}
C {xschem/demux2_latch.sym} 1400 -600 0 0 {name=xas}
C {devices/lab_pin.sym} 1300 -580 0 0 {name=l26 lab=cp}
C {devices/lab_pin.sym} 1300 -560 0 0 {name=l27 lab=cn}
C {devices/lab_pin.sym} 1300 -520 0 0 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 1400 -720 3 0 {name=l29 lab=vcc}
C {devices/lab_pin.sym} 1400 -480 1 0 {name=l30 lab=vss}
N 1500 -660 1540 -660 {lab=ap}
N 1540 -660 1700 -660 {lab=ap}
N 1500 -640 1560 -640 {lab=an}
N 1560 -640 1700 -640 {lab=an}
C {sg13g2_pr/cap_cpara.sym} 1540 -690 2 0 {name=Casp model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1540 -720 3 0 {name=l31 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 -610 0 0 {name=Casn model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1560 -580 1 0 {name=l32 lab=vss}
T {output wire to the 2 GHz stage} 1560 -740 0 0 0.2 0.2 {}
N 680 440 1000 440 {lab=fp}
N 660 460 1000 460 {lab=fn}
C {xschem/demux2_latch.sym} 1100 500 0 0 {name=xbh}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l33 lab=cp}
C {devices/lab_pin.sym} 1000 540 0 0 {name=l34 lab=cn}
C {devices/lab_pin.sym} 1000 580 0 0 {name=l35 lab=vbn}
C {devices/lab_pin.sym} 1100 380 3 0 {name=l36 lab=vcc}
C {devices/lab_pin.sym} 1100 620 1 0 {name=l37 lab=vss}
N 1200 440 1240 440 {lab=bh_p}
N 1240 440 1300 440 {lab=bh_p}
N 1200 460 1260 460 {lab=bh_n}
N 1260 460 1300 460 {lab=bh_n}
C {sg13g2_pr/cap_cpara.sym} 1240 410 2 0 {name=Cbhp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1240 380 3 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 490 0 0 {name=Cbhn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1260 520 1 0 {name=l39 lab=vss}
C {devices/lab_wire.sym} 1220 440 0 0 {name=l42 lab=bh_p}
C {devices/lab_wire.sym} 1230 460 0 1 {name=l43 lab=bh_n}
C {xschem/demux2_latch.sym} 1400 500 0 0 {name=xbm}
C {devices/lab_pin.sym} 1300 520 0 0 {name=l44 lab=cn}
C {devices/lab_pin.sym} 1300 540 0 0 {name=l45 lab=cp}
C {devices/lab_pin.sym} 1300 580 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 1400 380 3 0 {name=l47 lab=vcc}
C {devices/lab_pin.sym} 1400 620 1 0 {name=l48 lab=vss}
N 1500 440 1540 440 {lab=bm_p}
N 1540 440 1600 440 {lab=bm_p}
N 1500 460 1560 460 {lab=bm_n}
N 1560 460 1600 460 {lab=bm_n}
C {sg13g2_pr/cap_cpara.sym} 1540 410 2 0 {name=Cbmp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1540 380 3 0 {name=l49 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 490 0 0 {name=Cbmn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1560 520 1 0 {name=l50 lab=vss}
C {devices/lab_wire.sym} 1520 440 0 0 {name=l51 lab=bm_p}
C {devices/lab_wire.sym} 1530 460 0 1 {name=l52 lab=bm_n}
C {xschem/demux2_latch.sym} 1700 500 0 0 {name=xbs}
C {devices/lab_pin.sym} 1600 520 0 0 {name=l53 lab=cp}
C {devices/lab_pin.sym} 1600 540 0 0 {name=l54 lab=cn}
C {devices/lab_pin.sym} 1600 580 0 0 {name=l55 lab=vbn}
C {devices/lab_pin.sym} 1700 380 3 0 {name=l56 lab=vcc}
C {devices/lab_pin.sym} 1700 620 1 0 {name=l57 lab=vss}
N 1800 440 1840 440 {lab=bp}
N 1840 440 2000 440 {lab=bp}
N 1800 460 1860 460 {lab=bn}
N 1860 460 2000 460 {lab=bn}
C {sg13g2_pr/cap_cpara.sym} 1840 410 2 0 {name=Cbsp model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1840 380 3 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 490 0 0 {name=Cbsn model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1860 520 1 0 {name=l59 lab=vss}
