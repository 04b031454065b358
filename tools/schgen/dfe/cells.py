import sys
from gen import Cell

ROOT = sys.argv[1] + "/"

# per-cell sizes
R_SUM = (4, 2.04)        # 150 ohm summer load
R_DEG = (4, 2.19)        # 160 ohm emitter degeneration
R_LATCH = (4, 1.27)      # 100 ohm latch load
R_TOP_D = (10, 0.88)     # 30 ohm shared level resistor, data latch
R_TOP_E = (10, 1.24)     # 40 ohm, error latch
R_EDEG = (4, 1.27)       # 100 ohm error latch track degeneration
R_UNIT = (1, 0.5)        # 200 ohm tail unit


def tail(c, node, units, tag):
    c.npn(node, "vbn", f"te_{tag}", nx=units)
    c.res(f"te_{tag}", "vss", *R_UNIT, mult=units)


def dfe_core():
    c = Cell("dfe_core")
    for p, k in [("inp", "in"), ("inn", "in"), ("ckp", "in"), ("ckn", "in"),
                 ("de_p", "out"), ("de_n", "out"), ("do_p", "out"), ("do_n", "out"),
                 ("sum_ep", "out"), ("sum_en", "out"), ("sum_op", "out"), ("sum_on", "out"),
                 ("ih1_e", "io"), ("ih1_o", "io"), ("itr_dep", "io"), ("itr_den", "io"),
                 ("itr_dop", "io"), ("itr_don", "io"), ("vcas", "in"), ("vcas_out", "in"), ("vbn", "in"),
                 ("vcc", "io"), ("vss", "io")]:
        c.port(p, k)
    for ph, other, track, hold in [("e", "o", "ckn", "ckp"), ("o", "e", "ckp", "ckn")]:
        sp, sn = f"sum_{ph}p", f"sum_{ph}n"
        dp, dn = f"d{ph}_p", f"d{ph}_n"
        op, on = f"d{other}_p", f"d{other}_n"

        c.section(f"{'EVEN' if ph == 'e' else 'ODD'} SUMMER")
        for k in range(2):
            c.npn(sn, "inp", f"se_{ph}a", note="two devices a side halve the Vbe mismatch" if ph == "e" and k == 0 else None)
            c.npn(sp, "inn", f"se_{ph}b")
        c.res(f"se_{ph}a", f"st_{ph}", *R_DEG, note="gain about 0.8, one tail so tail mismatch is common mode" if ph == "e" else None)
        c.res(f"se_{ph}b", f"st_{ph}", *R_DEG)
        tail(c, f"st_{ph}", 6, f"s{ph}")
        c.res("vcc", sp, *R_SUM)
        c.res("vcc", sn, *R_SUM)

        c.section("H1 TAP")
        c.npn(sp, op, f"h1_{ph}")
        c.npn(sn, on, f"h1_{ph}")
        c.npn(f"h1_{ph}", "vcas", f"ih1_{ph}", note="keeps the DAC under 1.32 V" if ph == "e" else None)

        c.section(f"{'EVEN' if ph == 'e' else 'ODD'} DATA LATCH")
        c.npn(f"lt_{ph}", track, f"lc_{ph}")
        c.npn(f"lh_{ph}", hold, f"lc_{ph}")
        tail(c, f"lc_{ph}", 4, f"l{ph}")
        c.npn(dn, sp, f"lt_{ph}")
        c.npn(dp, sn, f"lt_{ph}")
        c.npn(dn, dp, f"lh_{ph}")
        c.npn(dp, dn, f"lh_{ph}")
        c.res(f"top_{ph}", dp, *R_LATCH)
        c.res(f"top_{ph}", dn, *R_LATCH)
        c.res("vcc", f"top_{ph}", *R_TOP_D, note="sets the output CM near VCC - 0.2 V" if ph == "e" else None)

        c.section("TRIM PAIR")
        c.npn(dp, "vcas_out", f"itr_d{ph}p", note="base near 0.74 VCC keeps Vce under 1.6 V" if ph == "e" else None)
        c.npn(dn, "vcas_out", f"itr_d{ph}n")

        c.section("WIRE")
        c.wire(sp, 30)
        c.wire(sn, 30)
        c.wire(dp, 20)
        c.wire(dn, 20)
        c.wire(f"h1_{ph}", 5)
        c.wire(f"lt_{ph}", 3)
        c.wire(f"lh_{ph}", 3)
        c.wire(f"lc_{ph}", 3)
        c.wire(f"st_{ph}", 3)
    # outputs are the latch nodes themselves
    text = None
    return c


def cml_latch():
    c = Cell("cml_latch")
    for p, k in [("dp", "in"), ("dn", "in"), ("ckt", "in"), ("ckh", "in"), ("qp", "out"), ("qn", "out"),
                 ("itrp", "io"), ("itrn", "io"), ("idlev", "io"), ("vcas_out", "in"), ("vbn", "in"),
                 ("vcc", "io"), ("vss", "io")]:
        c.port(p, k)

    c.section("CLOCK PAIR AND TAIL")
    c.npn("lt", "ckt", "lc")
    c.npn("lh", "ckh", "lc")
    tail(c, "lc", 4, "l")

    c.section("TRACK PAIR")
    for k in range(4):
        c.npn("qn", "dp", "ea", note="four devices a side for matching" if k == 0 else None)
        c.npn("qp", "dn", "eb")
    c.res("ea", "lt", *R_EDEG, note="keeps dlev of 120 mV in the linear range")
    c.res("eb", "lt", *R_EDEG)

    c.section("HOLD PAIR AND LOADS")
    for k in range(2):
        c.npn("qn", "qp", "lh")
        c.npn("qp", "qn", "lh")
    c.res("top", "qp", *R_LATCH)
    c.res("top", "qn", *R_LATCH)
    c.res("vcc", "top", *R_TOP_E)

    c.section("TRIM PAIR")
    c.npn("qp", "vcas_out", "itrp")
    c.npn("qn", "vcas_out", "itrn")

    c.section("THRESHOLD")
    c.npn("qp", "vcas_out", "idlev", note="dlev is static, the hold still wins at the full code")

    c.section("WIRE")
    for n, f in [("qp", 10), ("qn", 10), ("lt", 3), ("lh", 3), ("lc", 3), ("idlev", 5)]:
        c.wire(n, f)
    return c


def clk_rx():
    c = Cell("clk_rx")
    for p, k in [("clkp", "in"), ("clkn", "in"), ("ckp", "out"), ("ckn", "out"), ("vcas", "out"),
                 ("vcas_out", "out"), ("vbn", "in"), ("vcc", "io"), ("vss", "io")]:
        c.port(p, k)

    c.section("TERMINATION")
    c.res("clkp", "vct", 4, 0.5, note="50 ohm")
    c.res("clkn", "vct", 4, 0.5)
    c.res("vcc", "vct", 1, 16.08, note="vct = 0.66 VCC")
    c.res("vct", "vss", 1, 31.46)
    c.cmim("vct", "vss", 25, 25)

    c.section("FIRST BUFFER")
    c.npn("b1n", "clkp", "b1e")
    c.npn("b1p", "clkn", "b1e")
    tail(c, "b1e", 4, "b1")
    c.res("top1", "b1p", *R_LATCH)
    c.res("top1", "b1n", *R_LATCH)
    c.res("vcc", "top1", 2, 2.615, note="375 ohm, output CM VCC - 0.85 V")

    c.section("SECOND BUFFER TO THE LATCHES")
    c.npn("ckn", "b1p", "b2e", nx=2, note="5 mA into 40 ohm for the clock load")
    c.npn("ckp", "b1n", "b2e", nx=2)
    tail(c, "b2e", 10, "b2")
    c.res("top2", "ckp", 6, 0.653)
    c.res("top2", "ckn", 6, 0.653)
    c.res("vcc", "top2", 4, 2.5, note="180 ohm, clock CM VCC - 1.0 V")

    c.section("CASCODE BIAS")
    c.res("vcc", "vcas", 1, 10.3, note="vcas = 0.56 VCC")
    c.res("vcas", "vss", 1, 13.19)
    c.cmim("vcas", "vss", 25, 25)
    c.res("vcc", "vcas_out", 1, 5.98, note="vcas_out = 0.74 VCC")
    c.res("vcas_out", "vss", 1, 17.52)
    c.cmim("vcas_out", "vss", 25, 25)

    c.section("WIRE")
    for n, f in [("clkp", 20), ("clkn", 20), ("b1p", 10), ("b1n", 10), ("ckp", 30), ("ckn", 30),
                 ("b1e", 3), ("b2e", 5)]:
        c.wire(n, f)
    return c


def idac(trim_data_l=1.6, trim_err_l=5.0):
    c = Cell("idac")
    codes = [(f"h1_{i}", "in") for i in range(5)]
    for t in ["de", "do", "ee", "eo"]:
        codes += [(f"trim_{t}_{i}", "in") for i in range(6)]
    codes += [(f"dlev_{i}", "in") for i in range(6)]
    for p, k in codes + [("ih1_e", "io"), ("ih1_o", "io"), ("itr_dep", "io"), ("itr_den", "io"),
                         ("itr_dop", "io"), ("itr_don", "io"), ("itr_eep", "io"), ("itr_een", "io"),
                         ("itr_eop", "io"), ("itr_eon", "io"), ("idlev_e", "io"), ("idlev_o", "io"),
                         ("vgn", "in"), ("vdd", "io"), ("vss", "io")]:
        c.port(p, k)

    def inverter(bit):
        c.pmos(f"{bit}_b", bit, "vdd", 1, 0.13)
        c.nmos(f"{bit}_b", bit, "vss", 0.5, 0.13)

    def cell(src, units, l, on, off, gate_on, gate_off):
        sw = max(1, units // 8)
        c.nmos(src, "vgn", "vss", 1, l, m=units)
        c.nmos(on, gate_on, src, sw, 0.13)
        c.nmos(off, gate_off, src, sw, 0.13)

    c.section("H1 AND DLEV, OFF CURRENT TO VDD")
    for name, bits, unit, outs in [("h1", 5, 2, ["ih1_e", "ih1_o"]), ("dlev", 6, 2, ["idlev_e", "idlev_o"])]:
        for i in range(bits):
            bit = f"{name}_{i}"
            inverter(bit)
            for out in outs:
                cell(f"s_{out}_{i}", unit << i, 1, out, "vdd", bit, f"{bit}_b")
            c.wire(bit, 5)

    c.section("SIGNED TRIMS, SIGN BIT INVERTED")
    for t in ["de", "do", "ee", "eo"]:
        l = trim_data_l if t[0] == "d" else trim_err_l
        for i in range(6):
            bit = f"trim_{t}_{i}"
            inverter(bit)
            on, off = f"itr_{t}p", f"itr_{t}n"
            if i == 5:
                cell(f"s_{t}_{i}", 1 << i, l, on, off, f"{bit}_b", bit)
            else:
                cell(f"s_{t}_{i}", 1 << i, l, on, off, bit, f"{bit}_b")

    c.section("WIRE")
    for n in ["ih1_e", "ih1_o", "idlev_e", "idlev_o", "itr_dep", "itr_den", "itr_dop", "itr_don",
              "itr_eep", "itr_een", "itr_eop", "itr_eon"]:
        c.wire(n, 20)
    return c


if __name__ == "__main__":
    for f in [dfe_core, cml_latch, clk_rx, idac]:
        cell = f()
        cell.write(ROOT + cell.name + ".sch")
