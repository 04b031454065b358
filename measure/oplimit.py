import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure import InputError, cli, read_table

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
NPN = {"npn13g2"}
GROUND = {"0", "gnd"}
WORST = 5
VBC_LIMIT = 0.4  # V, the oplimit_vbc row


# NETLIST

class Device:
    def __init__(self, name, model, cell, terminals):
        self.name = name
        self.model = model
        self.cell = cell
        self.terminals = terminals  # terminal letter -> flat node name, None for ground

    @property
    def diode(self):
        return self.model in NPN and self.terminals["b"] == self.terminals["c"]


def logical_lines(path):
    """Element and dot lines of one file, continuations joined, comments and control blocks dropped."""
    try:
        raw = Path(path).read_text(errors="strict").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read netlist ({error})") from error
    lines = []
    control = False
    for line in raw:
        text = line.split(";", 1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        word = stripped.split()[0].lower()
        if word == ".control":
            control = True
            continue
        if word == ".endc":
            control = False
            continue
        if control:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise InputError(f"{path}: continuation line before any element")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def instance_fields(line):
    """Name, nodes and subcircuit of an X line; parameters and braces are dropped."""
    text = re.sub(r"\{[^}]*\}", "{}", line)
    text = re.sub(r"\s*=\s*", "=", text)
    fields = [field for field in text.split() if "=" not in field]
    if len(fields) < 2:
        raise InputError(f"instance line without a subcircuit: {line}")
    return fields[0].lower(), [node.lower() for node in fields[1:-1]], fields[-1].lower()


def read_netlists(paths):
    """Subcircuit definitions and top-level instances of a set of SPICE files."""
    subckts = {}
    top = []
    for path in paths:
        current = None
        ignored = False
        for line in logical_lines(path):
            word = line.split()[0].lower()
            if word == ".subckt":
                fields = [field for field in line.split()[1:] if "=" not in field]
                if not fields:
                    raise InputError(f"{path}: .subckt without a name")
                current = fields[0].lower()
                # ngspice keeps the first definition and ignores a redefinition
                if current in subckts:
                    current = None
                    ignored = True
                else:
                    subckts[current] = ([port.lower() for port in fields[1:]], [])
                    ignored = False
            elif word == ".ends":
                current = None
                ignored = False
            elif word[0] == "x" and not ignored:
                fields = instance_fields(line)
                (subckts[current][1] if current else top).append(fields)
    return subckts, top


def local_node(node, ports, prefix):
    """Flat name of a node inside an instance: its port's net, ground, or the prefixed name."""
    if node in GROUND:
        return node
    return ports[node] if node in ports else prefix + node


def flatten(subckts, top):
    """Every sg13_lv MOS and npn13G2 under the top level, with ngspice's flat node names."""
    devices = []

    def walk(instances, prefix, nodes_of, cell, depth):
        if depth > 20:
            raise InputError("subcircuits nest more than 20 deep (a loop?)")
        for name, nodes, model in instances:
            flat = [nodes_of(node) for node in nodes]
            path = prefix + name
            if model in MOS:
                if len(flat) != 4:
                    raise InputError(f"{path}: {model} needs 4 nodes, has {len(flat)}")
                devices.append(Device(path, model, cell, dict(zip("dgsb", flat))))
            elif model in NPN:
                if len(flat) != 4:
                    raise InputError(f"{path}: npn13G2 needs 4 nodes, has {len(flat)}")
                devices.append(Device(path, model, cell, dict(zip("cbe", flat[:3]))))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(flat):
                    raise InputError(f"{path}: {model} has {len(ports)} ports, the instance {len(flat)} nodes")
                mapping = dict(zip(ports, flat))
                inner = path + "."
                walk(body, inner, lambda node, m=mapping, p=inner: local_node(node, m, p), model, depth + 1)

    walk(top, "", lambda node: node, "top", 0)
    for device in devices:
        for terminal, node in device.terminals.items():
            if node in GROUND:
                device.terminals[terminal] = None
    return devices


def needed_nodes(devices):
    return sorted({node for device in devices for node in device.terminals.values() if node})


# WAVES

def read_wave(path):
    """Node voltages of one ngspice wrdata table, by flat node name; other columns are dropped."""
    table = read_table(path)
    nodes = {}
    for name in table.names:
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            nodes[match.group(1)] = table[name]
    if not nodes:
        raise InputError(f"{path}: no node voltage column v(...)")
    scale = table[table.names[0]] if table.names[0] == "time" else np.zeros(len(table))
    return scale, nodes


def voltage(nodes, node, length, path, device):
    if node is None:
        return np.zeros(length)
    if node not in nodes:
        raise InputError(f"{path}: no column v({node}), terminal of {device}")
    return nodes[node]


# FIGURES

def device_worsts(devices, waves):
    """Worst value of each device for each figure: (value, device, terminals, wave label, time)."""
    worsts = {"max_lv_v": [], "max_vce_v": [], "max_vbc_fwd_v": []}
    for device in devices:
        best = {}
        for label, (path, scale, nodes) in waves.items():
            volts = {terminal: voltage(nodes, node, len(scale), path, device.name)
                     for terminal, node in device.terminals.items()}
            if device.model in MOS:
                candidates = [("max_lv_v", f"{a}-{b}", np.abs(volts[a] - volts[b]))
                              for a, b in ("dg", "ds", "db", "gs", "gb", "sb")]
            else:
                candidates = [("max_vce_v", "c-e", volts["c"] - volts["e"])]
                # A diode-connected npn13G2 (base tied to collector) is a bias diode. Its
                # base-collector voltage is zero by wiring, so it is listed as left out.
                if not device.diode:
                    candidates.append(("max_vbc_fwd_v", "b-c", volts["b"] - volts["c"]))
            for figure, pair, values in candidates:
                index = int(np.argmax(values))
                entry = (float(values[index]), device, pair, label, float(scale[index]))
                if figure not in best or entry[0] > best[figure][0]:
                    best[figure] = entry
        for figure, entry in best.items():
            worsts[figure].append(entry)
    for entries in worsts.values():
        entries.sort(key=lambda entry: -entry[0])
    return worsts


def oplimit(netlists, runs, worst=WORST, aliases=()):
    """Figures and worst devices over runs, each a top-level deck and its wrdata tables.

    An alias (old, new) renames the devices under instance old to their names under new, so a
    part that places a cell at its top level counts the same devices as the lane does.
    """
    if not runs:
        raise InputError("no run (a deck and its tables)")
    worsts = {"max_lv_v": [], "max_vce_v": [], "max_vbc_fwd_v": []}
    left_out = set()
    for deck, wave_paths in runs:
        if not wave_paths:
            raise InputError(f"{deck}: no table")
        subckts, top = read_netlists([*netlists, deck])
        # Devices at the top level are the bench's own drivers, not the lane's.
        devices = [device for device in flatten(subckts, top) if device.cell != "top"]
        for device in devices:
            for old, new in aliases:
                if device.name.startswith(old + "."):
                    device.name = new + device.name[len(old):]
        if not devices:
            raise InputError(f"{deck}: no sg13_lv MOS or npn13G2 under the top level")
        waves = {}
        for path in wave_paths:
            scale, nodes = read_wave(path)
            waves[Path(path).stem] = (path, scale, nodes)
        for figure, entries in device_worsts(devices, waves).items():
            worsts[figure].extend(entries)
        left_out.update(device.name for device in devices if device.diode)

    for figure in ("max_lv_v", "max_vce_v"):
        if not worsts[figure]:
            raise InputError(f"no device for {figure} in any run")

    # one line for each device, at its worst run
    for figure, entries in worsts.items():
        entries.sort(key=lambda entry: -entry[0])
        seen = set()
        worsts[figure] = [entry for entry in entries
                          if entry[1].name not in seen and not seen.add(entry[1].name)]
    figures = {
        "max_lv_v": worsts["max_lv_v"][0][0],
        "max_vce_v": worsts["max_vce_v"][0][0],
        # No forward bias at all reads as zero, not as the smallest reverse voltage.
        "max_vbc_fwd_v": max(0.0, worsts["max_vbc_fwd_v"][0][0]) if worsts["max_vbc_fwd_v"] else 0.0,
    }
    over, stages = vbc_stages(worsts["max_vbc_fwd_v"])
    figures["vbc_over_count"] = len(over)
    for cell, entry in stages.items():
        figures[f"vbc_worst_{cell}_v"] = max(0.0, entry[0])
    shown = {figure: entries[:worst] for figure, entries in worsts.items()}
    shown["vbc_over"] = over
    shown["vbc_stage"] = sorted(stages.values(), key=lambda entry: -entry[0])
    return figures, shown, sorted(left_out)


def vbc_stages(entries, limit=VBC_LIMIT):
    """Devices over the forward Vbc limit, and the worst device of each cell, from one entry a device."""
    over = sorted((entry for entry in entries if entry[0] > limit), key=lambda entry: -entry[0])
    stages = {}
    for entry in entries:
        cell = re.sub(r"\W", "_", entry[1].cell)
        if cell not in stages or entry[0] > stages[cell][0]:
            stages[cell] = entry
    return over, dict(sorted(stages.items()))


def report_lines(worsts, left_out):
    headings = {
        "vbc_over": f"npn13G2 over {VBC_LIMIT} V forward base-collector: {len(worsts.get('vbc_over', []))}",
        "vbc_stage": "max_vbc_fwd_v: worst device of each cell",
    }
    lines = []
    for figure, entries in worsts.items():
        lines.append(headings.get(figure, f"{figure}: worst devices"))
        for value, device, pair, label, time in entries:
            lines.append(f"  {value:8.4f} V  {pair}  {device.name} ({device.cell})  {label} t {time * 1e9:.3f} ns")
    lines.append(f"diode-connected npn13G2 left out of max_vbc_fwd_v: {len(left_out)}")
    lines.extend(f"  {name}" for name in left_out)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.oplimit",
        description="Largest sg13_lv terminal voltage, npn13G2 Vce and forward Vbc over ngspice wrdata tables.",
    )
    parser.add_argument("--netlist", action="append", default=[], help="SPICE file with subcircuits")
    parser.add_argument("--run", action="append", nargs="+", default=[], metavar="DECK TABLE",
                        help="a top-level deck and its wrdata tables with v(node) columns")
    parser.add_argument("--nodes", action="store_true",
                        help="print the nodes that the tables must hold, the last --netlist being the top level")
    parser.add_argument("--report", help="file for the worst devices of each figure")
    parser.add_argument("--worst", type=int, default=WORST)
    parser.add_argument("--alias", action="append", default=[], metavar="OLD=NEW",
                        help="count the devices under top-level instance OLD as those under NEW")

    if argv is None:
        argv = sys.argv[1:]
    args = parser.parse_args(argv)
    if args.nodes:
        try:
            subckts, top = read_netlists(args.netlist)
            nodes = needed_nodes(flatten(subckts, top))
            if not nodes:
                raise InputError("no device terminal under the top level")
        except InputError as error:
            print(f"measure.oplimit: error: {error}", file=sys.stderr)
            return 1
        print("\n".join(nodes))
        return 0

    def compute(args):
        runs = [(run[0], run[1:]) for run in args.run]
        aliases = []
        for alias in args.alias:
            old, _, new = alias.lower().partition("=")
            if not old or not new or "=" in new:
                raise InputError(f"--alias {alias}: not OLD=NEW")
            aliases.append((old, new))
        figures, worsts, left_out = oplimit(args.netlist, runs, args.worst, aliases)
        lines = report_lines(worsts, left_out)
        if args.report:
            Path(args.report).write_text("\n".join(lines) + "\n")
        print("\n".join(lines[:len(lines) - len(left_out)]), file=sys.stderr)
        return figures

    return cli("measure.oplimit", parser, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
