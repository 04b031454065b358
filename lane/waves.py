import argparse
import sys

import numpy as np

from measure import InputError, read_table


# DECIMATION
# The CMOS deck is driven by the c2c outputs of the CML deck as PWL sources. ngspice puts a
# breakpoint at every PWL corner, so the 1.2 ps grid of the CML deck is thinned to the corners
# that keep the waveform within the tolerance, which leaves a few points an edge.

def _fits(t, v, first, last, tolerance):
    """True where every sample from first to last lies within tolerance of their chord."""
    if last - first < 2:
        return True
    span = slice(first + 1, last)
    chord = v[first] + (v[last] - v[first]) * (t[span] - t[first]) / (t[last] - t[first])
    return bool(np.all(np.abs(v[span] - chord) <= tolerance))


def decimate(t, v, tolerance):
    """Indices of the samples kept: the first, the last and enough corners between them."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise InputError("decimate needs two equal vectors of two samples or more")
    if np.any(np.diff(t) <= 0):
        raise InputError("time does not increase")
    if not tolerance > 0:
        raise InputError(f"tolerance {tolerance} is not positive")
    kept = [0]
    end = len(t) - 1
    first = 0
    while first < end:
        # grow the step while it fits, then bisect between the last fit and the first miss
        good, step = first + 1, 1
        while good < end:
            trial = min(first + 2 * step, end)
            if not _fits(t, v, first, trial, tolerance):
                bad = trial
                while bad - good > 1:
                    middle = (good + bad) // 2
                    if _fits(t, v, first, middle, tolerance):
                        good = middle
                    else:
                        bad = middle
                break
            good, step = trial, 2 * step
        kept.append(good)
        first = good
    return np.array(kept)


def pwl_source(name, node, t, v, tolerance):
    """A voltage source from node to ground that follows (t, v) within tolerance."""
    kept = decimate(t, v, tolerance)
    points = [f"{t[index]:.6e} {v[index]:.6e}" for index in kept]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines), len(kept)


# MERGE
# The two decks take different time steps. The merged table holds every time point of both,
# with each deck's columns interpolated linearly where the other deck has a point, so that
# both waveforms keep the shape that ngspice gave them.

def merge(first, second, summed=()):
    """Names and rows of one table from two with a time column; summed columns add up."""
    for table in (first, second):
        table.require("time")
    t_first, t_second = first["time"], second["time"]
    for table, t in ((first, t_first), (second, t_second)):
        if np.any(np.diff(t) <= 0):
            raise InputError(f"{table.path}: time does not increase")
    # ngspice's first point after zero depends on the deck, so only the ends must agree
    if max(t_first[0], t_second[0]) > 1e-12 or abs(t_first[-1] - t_second[-1]) > 1e-15:
        raise InputError(f"{first.path} runs {t_first[0]:g} to {t_first[-1]:g} s, "
                         f"{second.path} {t_second[0]:g} to {t_second[-1]:g} s")
    for name in summed:
        first.require(name)
        second.require(name)
    t = np.union1d(t_first, t_second)
    names = ["time"]
    columns = [t]
    for table, t_table in ((first, t_first), (second, t_second)):
        for name in table.names:
            if name == "time":
                continue
            values = np.interp(t, t_table, table[name])
            if name in names:
                if name not in summed:
                    raise InputError(f"column {name} is in both tables and is not summed")
                columns[names.index(name)] = columns[names.index(name)] + values
            else:
                names.append(name)
                columns.append(values)
    return names, np.column_stack(columns)


def write_table(path, names, rows):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(f"{name:<17}" for name in names).rstrip() + "\n")
        np.savetxt(handle, rows, fmt="%.10e")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lane.waves",
                                     description="Hand waveforms from the CML lane deck to the CMOS one and back.")
    commands = parser.add_subparsers(dest="command", required=True)
    sources = commands.add_parser("sources", help="PWL sources that follow nets of a wave file")
    sources.add_argument("--wave", required=True)
    sources.add_argument("--nets", required=True, help="net names, with commas between them")
    sources.add_argument("--tolerance-mv", type=float, default=1.0)
    sources.add_argument("--out", required=True)
    joined = commands.add_parser("merge", help="one wave file from the two decks")
    joined.add_argument("--first", required=True)
    joined.add_argument("--second", required=True)
    joined.add_argument("--sum", default="", help="columns in both, added, with commas between them")
    joined.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "sources":
            nets = [net for net in args.nets.split(",") if net]
            if not nets:
                raise InputError("no nets")
            table = read_table(args.wave, required=["time"] + [f"v({net})" for net in nets])
            lines = []
            for net in nets:
                text, count = pwl_source(f"v{net}", net, table["time"], table[f"v({net})"], args.tolerance_mv * 1e-3)
                lines.append(text)
                print(f"points_{net} = {count}")
            with open(args.out, "w", encoding="ascii") as handle:
                handle.write("\n".join(lines) + "\n")
        else:
            summed = [name.lower() for name in args.sum.split(",") if name]
            names, rows = merge(read_table(args.first), read_table(args.second), summed)
            write_table(args.out, names, rows)
            print(f"merged_points = {len(rows)}")
    except (InputError, OSError) as error:
        print(f"lane.waves: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
