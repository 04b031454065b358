import argparse
import re
import sys

import numpy as np

from measure import InputError, cli, read_table

BIT_RATE = 16e9


def window_mean(t, y, start, stop):
    """Time average of y over [start, stop], trapezoidal, with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if np.any(np.diff(t) < 0):
        raise InputError("time goes backwards")
    if not stop > start:
        raise InputError(f"window {start:g} to {stop:g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise InputError(f"window {start:g} to {stop:g} s leaves the data ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


def source_column(table, name):
    for candidate in (f"i({name})", f"{name}#branch", name):
        if candidate in table:
            return candidate
    raise InputError(f"{table.path}: no current column for source '{name}'")


def energy_figures(t, currents, volts, counts, start=None, stop=None, bit_rate=BIT_RATE):
    """Supply power from ngspice source currents, which are negative when the source delivers power."""
    t = np.asarray(t, dtype=float)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if bit_rate <= 0:
        raise InputError("bit rate must be positive")

    powers = {}
    for name, current in currents.items():
        delivered = -volts[name] * window_mean(t, current, start, stop)
        if delivered < 0:
            raise InputError(
                f"source '{name}' absorbs {-delivered * 1e3:.6g} mW on average (current sign or voltage wrong)"
            )
        powers[name] = delivered * counts.get(name, 1)

    total = sum(powers.values())
    figures = {"power_mw": total * 1e3, "energy_pj_per_bit": total / bit_rate * 1e12}
    for name, power in powers.items():
        figures[f"power_{name}_mw"] = power * 1e3
    return figures


def _pairs(items, option):
    pairs = {}
    for item in items:
        name, sep, value = item.partition("=")
        name = name.strip().lower()
        if not sep or not re.fullmatch(r"[a-z0-9_.]+", name):
            raise InputError(f"{option} takes name=number, not '{item}'")
        try:
            pairs[name] = float(value)
        except ValueError as error:
            raise InputError(f"{option} {item}: not a number") from error
    return pairs


def figures_from_file(path, volt_items, count_items=(), start=None, stop=None, bit_rate=BIT_RATE):
    volts = _pairs(volt_items, "--volts")
    counts = _pairs(count_items, "--count")
    if not volts:
        raise InputError("no supply named with --volts")
    unknown = sorted(set(counts) - set(volts))
    if unknown:
        raise InputError(f"--count names a source without a voltage: {', '.join(unknown)}")
    if any(count <= 0 for count in counts.values()):
        raise InputError("--count must be positive")

    table = read_table(path, required=("time",))
    currents = {name: table[source_column(table, name)] for name in volts}
    return energy_figures(table["time"], currents, volts, counts, start, stop, bit_rate)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.energy",
        description="Supply power and energy per bit from ngspice source currents (columns time, i(NAME)).",
    )
    parser.add_argument("file")
    parser.add_argument("--volts", nargs="+", required=True, metavar="NAME=V",
                        help="voltage of each counted source")
    parser.add_argument("--count", nargs="+", default=[], metavar="NAME=N",
                        help="times a source is counted (default 1)")
    parser.add_argument("--start", type=float, help="window start, s (default: first sample)")
    parser.add_argument("--stop", type=float, help="window end, s (default: last sample)")
    parser.add_argument("--rate", type=float, default=BIT_RATE, help="bit rate, b/s")
    return cli(
        "measure.energy",
        parser,
        lambda args: figures_from_file(args.file, args.volts, args.count, args.start, args.stop, args.rate),
        argv,
    )


if __name__ == "__main__":
    sys.exit(main())
