import sys

SYM = {
    "npn": ("sg13g2_pr/npn13G2.sym", {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)}),
    "nmos": ("sg13g2_pr/sg13_lv_nmos.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pmos": ("sg13g2_pr/sg13_lv_pmos.sym", {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}),
    "rppd": ("sg13g2_pr/rppd.sym", {"P": (0, -30), "M": (0, 30)}),
    "cpara": ("sg13g2_pr/cap_cpara.sym", {"c0": (0, -30), "c1": (0, 30)}),
}


class Cell:
    def __init__(self, name):
        self.name = name
        self.devices = []
        self.ports = []
        self.notes = []

    def port(self, name, kind):
        self.ports.append((name, kind))

    def npn(self, name, c, b, e, nx=1, sub="vss"):
        self.devices.append(("npn", f"name={name} model=npn13G2 spiceprefix=X Nx={nx}", {"C": c, "B": b, "E": e, "S": sub}))

    def nmos(self, name, d, g, s, w, l="0.13u", ng=1, m=1, b="vss"):
        self.devices.append(("nmos", f"name={name} model=sg13_lv_nmos w={w} l={l} ng={ng} m={m} spiceprefix=X", {"D": d, "G": g, "S": s, "B": b}))

    def pmos(self, name, d, g, s, w, l="0.13u", ng=1, m=1, b="vdd"):
        self.devices.append(("pmos", f"name={name} model=sg13_lv_pmos w={w} l={l} ng={ng} m={m} spiceprefix=X", {"D": d, "G": g, "S": s, "B": b}))

    def rppd(self, name, p, m, w, l):
        self.devices.append(("rppd", f"name={name} w={w} l={l} model=rppd body=vss b=0 m=1 spiceprefix=X", {"P": p, "M": m}))

    def wire(self, name, node, cap):
        self.devices.append(("cpara", f"name={name} model=cparasitic C={cap} spiceprefix=X", {"c0": node, "c1": "vss"}))

    def inv(self, name, a, y, wn, wp, ngp=1):
        self.nmos(f"M{name}N", y, a, "vss", wn)
        self.pmos(f"M{name}P", y, a, "vdd", wp, ng=ngp)

    def nand(self, name, a, b, y, wn, wp):
        mid = f"{name.lower()}_s"
        self.nmos(f"M{name}NA", y, a, mid, wn)
        self.nmos(f"M{name}NB", mid, b, "vss", wn)
        self.pmos(f"M{name}PA", y, a, "vdd", wp)
        self.pmos(f"M{name}PB", y, b, "vdd", wp)

    def tg(self, name, a, y, ngate, pgate, wn, wp):
        self.nmos(f"M{name}N", y, ngate, a, wn)
        self.pmos(f"M{name}P", y, pgate, a, wp)

    def note(self, text, x, y):
        self.notes.append((text, x, y))

    def write(self, path):
        out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
               'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"}',
               "V {}", "S {}", "E {}"]
        for text, x, y in self.notes:
            out.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")
        count = 0
        for i, (kind, props, pins) in enumerate(self.devices):
            sym, offsets = SYM[kind]
            x0 = (i % 8) * 240
            y0 = (i // 8) * 200
            out.append(f"C {{{sym}}} {x0} {y0} 0 0 {{{props}}}")
            for pin, net in pins.items():
                dx, dy = offsets[pin]
                count += 1
                out.append(f"C {{devices/lab_pin.sym}} {x0 + dx} {y0 + dy} 0 0 {{name=l{count} lab={net}}}")
        sym = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "io": "devices/iopin.sym"}
        for i, (name, kind) in enumerate(self.ports):
            out.append(f"C {{{sym[kind]}}} -300 {i * 40} 0 0 {{name=p{i + 1} lab={name}}}")
        with open(path, "w") as f:
            f.write("\n".join(out) + "\n")
