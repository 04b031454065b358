import sys

PINS = {
    "npn": [("C", 20, -30), ("B", -20, 0), ("E", 20, 30), ("S", 20, 0)],
    "rppd": [("P", 0, -30), ("M", 0, 30)],
    "cmim": [("c0", 0, -30), ("c1", 0, 30)],
    "cpara": [("c0", 0, -30), ("c1", 0, 30)],
    "nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "pmos": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
}
SYM = {
    "npn": "sg13g2_pr/npn13G2.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "cpara": "sg13g2_pr/cap_cpara.sym",
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
}


def um(x):
    return f"{x:g}e-6"


class Cell:
    def __init__(self, name):
        self.name = name
        self.devs = []
        self.ports = []
        self.notes = []
        self.count = {}
        self.sections = {}

    def section(self, title):
        self.sections[len(self.devs)] = title

    def _id(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def port(self, name, kind):
        self.ports.append((name, kind))

    def npn(self, c, b, e, nx=1, note=None):
        n = self._id("Q")
        self.devs.append(("npn", f"name={n} model=npn13G2 spiceprefix=X Nx={nx}",
                          {"C": c, "B": b, "E": e, "S": "vss"}, note))

    def res(self, p, m, w, l, mult=1, note=None):
        n = self._id("R")
        self.devs.append(("rppd", f"name={n} w={um(w)} l={um(l)} model=rppd body=vss b=0 m={mult} spiceprefix=X",
                          {"P": p, "M": m}, note))

    def cmim(self, a, b, w, l, note=None):
        n = self._id("C")
        self.devs.append(("cmim", f"name={n} model=cap_cmim w={um(w)} l={um(l)} m=1 spiceprefix=X",
                          {"c0": a, "c1": b}, note))

    def wire(self, node, ff):
        n = self._id("CW")
        self.devs.append(("cpara", f"name={n} model=cparasitic C={ff}f spiceprefix=X",
                          {"c0": node, "c1": "vss"}, None))

    def nmos(self, d, g, s, w, l, ng=1, m=1, b="vss", note=None):
        n = self._id("M")
        self.devs.append(("nmos", f"name={n} model=sg13_lv_nmos w={um(w)} l={um(l)} ng={ng} m={m} spiceprefix=X",
                          {"D": d, "G": g, "S": s, "B": b}, note))

    def pmos(self, d, g, s, w, l, ng=1, m=1, b="vdd", note=None):
        n = self._id("M")
        self.devs.append(("pmos", f"name={n} model=sg13_lv_pmos w={um(w)} l={um(l)} ng={ng} m={m} spiceprefix=X",
                          {"D": d, "G": g, "S": s, "B": b}, note))

    def write(self, path):
        out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
               "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"}',
               "V {}", "S {}", "E {}"]
        lab = 0
        cols = 16
        for i, (kind, attrs, pins, note) in enumerate(self.devs):
            x = (i % cols) * 300
            y = (i // cols) * 300
            if i in self.sections:
                out.append(f"T {{{self.sections[i]}}} {x - 40} {y - 120} 0 0 0.4 0.4 {{}}")
            if note:
                out.append(f"T {{{note}}} {x + 40} {y - 60} 0 0 0.2 0.2 {{}}")
            out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs}}}")
            for pin, dx, dy in PINS[kind]:
                lab += 1
                out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{lab} lab={pins[pin]}}}")
        for j, (name, kind) in enumerate(self.ports):
            sym = {"in": "ipin", "out": "opin", "io": "iopin"}[kind]
            out.append(f"C {{devices/{sym}.sym}} {-400 - 200 * (j // 24)} {-100 - 40 * (j % 24)} 0 0 {{name=p{j + 1} lab={name}}}")
        with open(path, "w") as f:
            f.write("\n".join(out) + "\n")
