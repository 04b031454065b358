# writes the demux, divider and retiming schematics as xschem text
import sys

HEAD = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
"""

NPN = {"c": (20, -30), "b": (-20, 0), "e": (20, 30), "s": (20, 0)}
RES = {"p": (0, -30), "m": (0, 30)}
NMOS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}


def rppd_l(ohm, w):
    return (ohm - 70e-6 / w) * w / 260.0


class Sheet:
    def __init__(self):
        self.lines, self.count, self.labels, self.names = [], 0, 0, set()

    def place(self):
        x = 300 * (self.count % 12)
        y = 300 * (self.count // 12)
        self.count += 1
        return x, y

    def pins(self, x, y, offsets, nets):
        for key, net in nets.items():
            dx, dy = offsets[key]
            self.labels += 1
            self.lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{self.labels} lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x + 40} {y - 70} 0 0 0.2 0.2 {{}}")

    def title(self, text):
        # start a fresh row for each group
        if self.count % 12:
            self.count += 12 - self.count % 12
        x, y = 300 * (self.count % 12), 300 * (self.count // 12)
        self.lines.append(f"T {{{text}}} {x - 40} {y - 130} 0 0 0.4 0.4 {{}}")

    def npn(self, name, c, b, e, nx=1, note=None):
        x, y = self.place()
        if note:
            self.note(x, y, note)
        self.lines.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 {{name={name} model=npn13G2 spiceprefix=X Nx={nx}}}")
        self.pins(x, y, NPN, {"c": c, "b": b, "e": e, "s": "vss"})

    def res(self, name, p, m, ohm, w, mult=1, note=None):
        x, y = self.place()
        if note:
            self.note(x, y, note)
        l = rppd_l(ohm * mult, w)
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w:.3g} l={l:.3g} model=rppd body=vss b=0 m={mult} spiceprefix=X}}")
        self.pins(x, y, RES, {"p": p, "m": m})

    def cap(self, name, node, farad, note=None):
        x, y = self.place()
        if note:
            self.note(x, y, note)
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={farad} spiceprefix=X}}")
        self.pins(x, y, RES, {"p": node, "m": "vss"})

    def nmos(self, name, d, g, s, w, l, ng, note=None):
        x, y = self.place()
        if note:
            self.note(x, y, note)
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={name} model=sg13_lv_nmos w={w} l={l} ng={ng} m=1 spiceprefix=X}}")
        self.pins(x, y, NMOS, {"d": d, "g": g, "s": s, "b": "vss"})

    def ports(self, plist):
        for i, (kind, net) in enumerate(plist):
            sym = {"i": "ipin", "o": "opin", "io": "iopin"}[kind]
            self.lines.append(f"C {{devices/{sym}.sym}} {-400 - 100 * (i // 20)} {-200 + 40 * (i % 20)} 0 0 {{name=p{i + 1} lab={net}}}")

    def text(self):
        return HEAD + "\n".join(self.lines) + "\n"


def tail(s, tag, node, ma, gate=None, note=None):
    # unit tails of 0.5 mA on vbn, or one device with a longer emitter resistor for 0.3 mA
    emitter = f"{tag}_te"
    if ma >= 0.5:
        units = int(round(ma / 0.5))
        s.npn(f"Q{tag}t", node, "vbn", emitter, nx=units, note=note)
        bottom = f"{tag}_ts" if gate else "vss"
        ohm = 200 - (30 if gate else 0)
        s.res(f"R{tag}t", emitter, bottom, ohm / units, 1e-6, mult=units)
    else:
        s.npn(f"Q{tag}t", node, "vbn", emitter, nx=1, note=note)
        bottom = "vss"
        s.res(f"R{tag}t", emitter, bottom, 382, 1e-6)
    if gate:
        units = int(round(ma / 0.5))
        s.nmos(f"M{tag}t", bottom, gate, "vss", f"{10 * units}u", "0.13u", 4 * units,
               note="rstn low turns the tail off" if tag.endswith("m") else None)


def latch(s, tag, d, ck, out, ma, level=True, gate=None, wire="10f", note=None, title=None, load_note=None):
    """d, ck, out are (p, n) pairs; the latch is transparent while ck p is above ck n."""
    dp, dn = d
    cp, cn = ck
    op, on = out
    if title:
        s.title(title)
    top = f"{tag}_top" if level else "vcc"
    et, eh, tn = f"{tag}_et", f"{tag}_eh", f"{tag}_tail"
    s.npn(f"Q{tag}1", on, dp, et, note=note)
    s.npn(f"Q{tag}2", op, dn, et)
    s.npn(f"Q{tag}3", on, op, eh)
    s.npn(f"Q{tag}4", op, on, eh)
    s.npn(f"Q{tag}5", et, cp, tn)
    s.npn(f"Q{tag}6", eh, cn, tn)
    tail(s, tag, tn, ma, gate=gate)
    wide = 2e-6 if ma >= 1 else 1e-6
    s.res(f"R{tag}p", top, op, 0.2 / (ma * 1e-3), wide, note=load_note)
    s.res(f"R{tag}n", top, on, 0.2 / (ma * 1e-3), wide)
    if level:
        s.res(f"R{tag}c", "vcc", top, 0.1 / (ma * 1e-3), 2 * wide)
    s.cap(f"C{tag}p", op, wire)
    s.cap(f"C{tag}n", on, wire)


def demux(s, d, ck, a, b, ma, wire):
    """1:2 on ck: a takes the bit present at the rising edge, b the one at the falling edge;
    both change just after ck rises."""
    ckr = (ck[1], ck[0])
    swing = f"{0.2 / (ma * 1e-3):.0f} ohm, 200 mV a side at {ma:g} mA; the common resistor puts the CM at vcc - 0.2 V"
    latch(s, "am", d, ckr, ("am_p", "am_n"), ma, title="BRANCH A, FLIP-FLOP", load_note=swing)
    latch(s, "as", ("am_p", "am_n"), ck, a, ma, wire=wire)
    latch(s, "bh", d, ck, ("bh_p", "bh_n"), ma, title="BRANCH B, LATCH AND FLIP-FLOP")
    latch(s, "bm", ("bh_p", "bh_n"), ckr, ("bm_p", "bm_n"), ma)
    latch(s, "bs", ("bm_p", "bm_n"), ck, b, ma, wire=wire)


def demux2():
    s = Sheet()
    s.ports([("i", "dp"), ("i", "dn"), ("i", "ckp"), ("i", "ckn"), ("i", "cp"), ("i", "cn"),
             ("o", "ap"), ("o", "an"), ("o", "bp"), ("o", "bn"), ("i", "vbn"), ("io", "vcc"), ("io", "vss")])
    latch(s, "f", ("dp", "dn"), ("ckp", "ckn"), ("fp", "fn"), 1.0,
          note="1 mA front latch, open while the data latch holds", title="FRONT LATCH ON THE 8 GHZ CLOCK")
    demux(s, ("fp", "fn"), ("cp", "cn"), ("ap", "an"), ("bp", "bn"), 0.5, "15f")
    return s.text()


def demux2_2g():
    s = Sheet()
    s.ports([("i", "dp"), ("i", "dn"), ("i", "cp"), ("i", "cn"),
             ("o", "ap"), ("o", "an"), ("o", "bp"), ("o", "bn"), ("i", "vbn"), ("io", "vcc"), ("io", "vss")])
    demux(s, ("dp", "dn"), ("cp", "cn"), ("ap", "an"), ("bp", "bn"), 0.3, "30f")
    return s.text()


def follower(s, tag, base, out, note=None):
    s.npn(f"Q{tag}", "vcc", base, out)
    s.res(f"R{tag}d", out, f"{tag}_c", 400, 1e-6, note=note)
    tail(s, tag, f"{tag}_c", 0.5)
    s.cap(f"C{tag}", out, "20f")


def div2():
    s = Sheet()
    s.ports([("i", "ckp"), ("i", "ckn"), ("i", "rstn"), ("o", "mp"), ("o", "mn"), ("o", "sp"), ("o", "sn"),
             ("o", "kp"), ("o", "kn"), ("i", "vbn"), ("io", "vcc"), ("io", "vss")])
    # master open on ck low, slave on ck high, inverted feedback
    latch(s, "m", ("s_n", "s_p"), ("ckn", "ckp"), ("m_p", "m_n"), 0.5, level=False, gate="rstn",
          note="no common resistor, so the clock lines sit one Vbe under vcc - 0.1 V", title="MASTER, OPEN ON CK LOW")
    latch(s, "s", ("m_p", "m_n"), ("ckp", "ckn"), ("s_p", "s_n"), 0.5, level=False, gate="rstn", title="SLAVE, OPEN ON CK HIGH")
    s.title("RESET STATE")
    s.res("Rbm", "m_n", "vss", 48e3, 0.5e-6, note="50 uA bleed picks the state while the tails are off")
    s.res("Rbs", "s_n", "vss", 48e3, 0.5e-6)
    s.title("CLOCK FOLLOWERS")
    follower(s, "fmp", "m_p", "mp", note="drops 0.2 V so the tail stays under 1.6 V Vce at fast")
    follower(s, "fmn", "m_n", "mn")
    follower(s, "fsp", "s_p", "sp")
    follower(s, "fsn", "s_n", "sn")
    s.title("EXPORT BUFFER AT THE DATA LEVEL")
    s.npn("Qk1", "kn", "m_p", "k_e", note="driven from the latch, not the follower, to keep Vce under 1.6 V")
    s.npn("Qk2", "kp", "m_n", "k_e")
    s.res("Rkd", "k_e", "k_c", 400, 1e-6)
    tail(s, "k", "k_c", 0.5)
    s.res("Rkp", "k_top", "kp", 400, 1e-6)
    s.res("Rkn", "k_top", "kn", 400, 1e-6)
    s.res("Rkc", "vcc", "k_top", 200, 2e-6)
    s.cap("Ckp", "kp", "30f")
    s.cap("Ckn", "kn", "30f")
    return s.text()


def err_retime():
    s = Sheet()
    s.ports([("i", "dp"), ("i", "dn"), ("i", "ckp"), ("i", "ckn"), ("i", "mp"), ("i", "mn"), ("i", "fp"), ("i", "fn"),
             ("o", "qp"), ("o", "qn"), ("i", "vbn"), ("io", "vcc"), ("io", "vss")])
    latch(s, "sl", ("dp", "dn"), ("ckp", "ckn"), ("sl_p", "sl_n"), 0.5, note="slave on the 8 GHz clock", title="SLAVE LATCH")
    latch(s, "md", ("sl_p", "sl_n"), ("mp", "mn"), ("md_p", "md_n"), 0.3, title="MIDDLE LATCH",
          note="moves the sample off the 2 GHz edges")
    latch(s, "fm", ("md_p", "md_n"), ("fn", "fp"), ("fm_p", "fm_n"), 0.3, title="FLIP-FLOP ON THE 2 GHZ CLOCK")
    latch(s, "fs", ("fm_p", "fm_n"), ("fp", "fn"), ("qp", "qn"), 0.3, wire="30f")
    return s.text()


for name, make in (("demux2", demux2), ("demux2_2g", demux2_2g), ("div2", div2), ("err_retime", err_retime)):
    with open(f"{sys.argv[1]}/{name}.sch", "w") as handle:
        handle.write(make())
