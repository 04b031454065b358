import sys
import os
from gen import Cell

XS = sys.argv[1]

TGN, TGP = "0.6u", "1u"
FWN, FWP = "0.8u", "1.2u"
FBN, FBP = "0.15u", "0.15u"


def flop(c, p, d, q, ck, ckb, rstn=None, qn=None, wq=("0.5u", "0.8u")):
    """Master-slave transmission-gate flop, capturing d on the rising edge of ck."""
    m1, m2, m3, s1, s2, s3 = (f"{p.lower()}_{n}" for n in ("m1", "m2", "m3", "s1", "s2", "s3"))
    c.tg(f"{p}T1", d, m1, ckb, ck, TGN, TGP)
    if rstn:
        c.nand(f"{p}G1", m1, rstn, m2, "1.2u", FWP)
    else:
        c.inv(f"{p}I1", m1, m2, FWN, FWP)
    c.inv(f"{p}I2", m2, m3, FBN, FBP)
    c.tg(f"{p}T2", m3, m1, ck, ckb, FBN, FBP)
    c.tg(f"{p}T3", m2, s1, ck, ckb, TGN, TGP)
    c.inv(f"{p}I3", s1, s2, FWN, FWP)
    if rstn:
        c.nand(f"{p}G2", s2, rstn, s3, FBN, FBP)
    else:
        c.inv(f"{p}I4", s2, s3, FBN, FBP)
    c.tg(f"{p}T4", s3, s1, ckb, ck, FBN, FBP)
    c.inv(f"{p}I5", s1, q, *wq)
    if qn:
        c.inv(f"{p}I6", s2, qn, *wq)
    return s1


def c2c():
    c = Cell("c2c")
    for name, kind in [("inp", "in"), ("inn", "in"), ("out", "out"), ("vbn", "in"), ("vgn", "in"),
                       ("vcc", "io"), ("vdd", "io"), ("vss", "io")]:
        c.port(name, kind)
    c.note("followers at about 50 uA, small load on the demux", 0, -120)
    c.npn("QF1", "vcc", "inp", "ef1")
    c.npn("QF2", "vcc", "inn", "ef2")
    c.note("0.13 V more shift keeps the pair out of saturation at slow", 0, -140)
    c.rppd("RH1", "ef1", "fp", "1e-6", "8e-6")
    c.rppd("RH2", "ef2", "fn", "1e-6", "8e-6")
    c.npn("QS1", "fp", "vbn", "es1")
    c.npn("QS2", "fn", "vbn", "es2")
    c.rppd("RS1", "es1", "vss", "1e-6", "12e-6")
    c.rppd("RS2", "es2", "vss", "1e-6", "12e-6")
    c.npn("Q1", "x1", "fp", "tail")
    c.npn("Q2", "x2", "fn", "tail")
    c.nmos("MT", "tail", "vgn", "vss", "1u", l="1u", m=16)
    c.note("tops from vcc, so the folded node needs no headroom from vdd", 0, -100)
    c.rppd("RT1", "vcc", "x1", "0.5e-6", "15e-6")
    c.rppd("RT2", "vcc", "x2", "0.5e-6", "15e-6")
    c.pmos("MC1", "o1", "pc", "x1", "3u", ng=2)
    c.pmos("MC2", "o2", "pc", "x2", "3u", ng=2)
    c.rppd("RL1", "o1", "vss", "0.5e-6", "10.5e-6")
    c.rppd("RL2", "o2", "vss", "0.5e-6", "10.5e-6")
    c.note("replica diode puts x1 and x2 just under vdd", 0, -80)
    c.pmos("MR", "pc", "pc", "vdd", "0.25u", l="0.2u")
    c.nmos("MB", "pc", "vgn", "vss", "1u", l="1u", m=2)
    c.inv("A", "o1", "a", "1u", "1.6u")
    c.inv("B", "o2", "b", "1u", "1.6u")
    c.inv("E", "b", "out", "1.5u", "3u")
    c.inv("F", "a", "ad", "1.5u", "3u")
    for i, (node, cap) in enumerate([("fp", "4f"), ("fn", "4f"), ("x1", "4f"), ("x2", "4f"),
                                     ("o1", "3f"), ("o2", "3f"), ("pc", "3f"), ("tail", "3f"), ("out", "3f")]):
        c.wire(f"CW{i + 1}", node, cap)
    c.write(os.path.join(XS, "c2c.sch"))


def cmos_flop():
    c = Cell("cmos_flop")
    for name, kind in [("d", "in"), ("clk", "in"), ("q", "out"), ("vdd", "io"), ("vss", "io")]:
        c.port(name, kind)
    c.inv("K1", "clk", "ckb", "0.5u", "0.8u")
    c.inv("K2", "ckb", "ck", "0.8u", "1.2u")
    flop(c, "F", "d", "q", "ck", "ckb")
    c.wire("CW1", "q", "2f")
    c.write(os.path.join(XS, "cmos_flop.sch"))


def cmos_div2():
    c = Cell("cmos_div2")
    for name, kind in [("clk", "in"), ("rstn", "in"), ("q", "out"), ("qn", "out"), ("vdd", "io"), ("vss", "io")]:
        c.port(name, kind)
    c.inv("K1", "clk", "ckb", "0.6u", "0.9u")
    c.inv("K2", "ckb", "ck", "0.8u", "1.2u")
    c.note("d is taken from the qn driver, never from the weakly held slave node", 0, -100)
    flop(c, "F", "qn", "q", "ck", "ckb", rstn="rstn", qn="qn", wq=("1u", "1.6u"))
    c.wire("CW1", "q", "2f")
    c.wire("CW2", "qn", "2f")
    c.write(os.path.join(XS, "cmos_div2.sch"))


def cmos_demux2():
    c = Cell("cmos_demux2")
    for name, kind in [("d", "in"), ("clk", "in"), ("q0", "out"), ("q1", "out"), ("vdd", "io"), ("vss", "io")]:
        c.port(name, kind)
    c.inv("K1", "clk", "ckb", "0.8u", "1.2u")
    c.inv("K2", "ckb", "ck", "1.2u", "1.8u")
    c.note("bit on the rising edge, moved to the falling edge beside the next bit", 0, -100)
    flop(c, "A", "d", "ea", "ck", "ckb")
    flop(c, "B", "ea", "q0", "ckb", "ck")
    flop(c, "C", "d", "q1", "ckb", "ck")
    c.wire("CW1", "d", "2f")
    c.wire("CW2", "q0", "2f")
    c.wire("CW3", "q1", "2f")
    c.write(os.path.join(XS, "cmos_demux2.sch"))


if __name__ == "__main__":
    c2c()
    cmos_flop()
    cmos_div2()
    cmos_demux2()
