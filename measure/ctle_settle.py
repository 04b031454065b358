import argparse
import sys
from pathlib import Path

import numpy as np

from measure import InputError, cli, read_table

PERIOD = 125e-12  # the bench's 8 GHz square
TOLERANCE = 0.02
FINAL_SPAN = 2e-9
POWERUP, CODE_CHANGE = 0, 1


def cycle_amplitudes(time, vout, period=PERIOD, points=64):
    """Amplitude of the fundamental in each whole period from t=0, and the end of each period."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise InputError("time does not increase")
    count = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if count < 1:
        raise InputError("shorter than one period")
    start = time[0]
    grid = start + (np.arange(count * points) + 0.5) * period / points
    samples = np.interp(grid, time, vout).reshape(count, points)
    phase = np.exp(-2j * np.pi * (np.arange(points) + 0.5) / points)
    amplitude = 2 * np.abs(samples @ phase) / points
    ends = start + (np.arange(count) + 1) * period
    return ends, amplitude


def settle_time(ends, amplitude, event, final=None, tolerance=TOLERANCE, final_span=FINAL_SPAN):
    """Time from the event after which every period's amplitude stays within tolerance of the final.

    Without a given final value it is the mean over the last final_span, and the span before it
    must agree within a quarter of the tolerance, or the run ended before it settled."""
    ends = np.asarray(ends, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if ends[-1] - 2 * final_span < event:
        raise InputError("the run is too short after the event to take a final value")
    last = ends > ends[-1] - final_span
    own_final = amplitude[last].mean()
    if final is None:
        before = (ends > ends[-1] - 2 * final_span) & ~last
        final = own_final
        if final <= 0:
            raise InputError("no signal at the output")
        drift = abs(amplitude[before].mean() / final - 1)
        if drift > tolerance / 4:
            raise InputError(f"still moving at the end of the run ({100 * drift:.2f}% over the last "
                             f"{2 * final_span * 1e9:g} ns)")
    elif final <= 0:
        raise InputError("no signal in the settled reference")
    outside = np.nonzero(np.abs(amplitude / final - 1) > tolerance)[0]
    if len(outside) and outside[-1] == len(amplitude) - 1:
        raise InputError(f"still {100 * (own_final / final - 1):+.1f}% from the settled amplitude "
                         "at the end of the run")
    if len(outside) == 0:
        return 0.0, final
    return max(0.0, ends[outside[-1]] - event), final


def settle_figures(cases):
    """cases: list of (kind, from_code, to_code, event_s, time, vout).

    A code change starts from the settled point, so its final amplitude is the settled one for
    its new code, and a power-up at that code is measured against it."""
    for kind, *_ in cases:
        if kind not in (POWERUP, CODE_CHANGE):
            raise InputError(f"unknown case kind {kind}")
    for kind, name in ((POWERUP, "power-up"), (CODE_CHANGE, "code change")):
        if not any(case[0] == kind for case in cases):
            raise InputError(f"no {name} case")

    settled = {}
    rows = []
    ordered = [case for case in cases if case[0] == CODE_CHANGE] + [case for case in cases if case[0] == POWERUP]
    for kind, from_code, to_code, event, time, vout in ordered:
        ends, amplitude = cycle_amplitudes(time, vout)
        reference = settled.get(to_code) if kind == POWERUP else None
        settle, final = settle_time(ends, amplitude, event, final=reference)
        if kind == CODE_CHANGE:
            settled.setdefault(to_code, final)
        rows.append((kind, from_code, to_code, settle, final))

    figures = {}
    worst = {}
    for kind, from_code, to_code, settle, final in sorted(rows, key=lambda row: row[0]):
        label = f"powerup_{to_code}" if kind == POWERUP else f"code_{from_code}_to_{to_code}"
        figures[f"{label}_ns"] = settle * 1e9
        figures[f"{label}_amplitude_mv"] = final * 1e3
        worst[kind] = max(worst.get(kind, 0.0), settle)
    figures["powerup_settle_ns"] = worst[POWERUP] * 1e9
    figures["code_settle_ns"] = worst[CODE_CHANGE] * 1e9
    return figures


def read_cases(folder):
    folder = Path(folder)
    index = read_table(folder / "settle.txt", required=("case", "kind", "from_code", "to_code", "event_ns"))
    cases = []
    for case, kind, from_code, to_code, event_ns in zip(
            index.integers("case"), index.integers("kind"), index.integers("from_code"),
            index.integers("to_code"), index["event_ns"]):
        wave = read_table(folder / f"settle_{case}.txt", required=("time", "vout"))
        cases.append((int(kind), int(from_code), int(to_code), float(event_ns) * 1e-9,
                      wave["time"], wave["vout"]))
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.ctle_settle",
        description="CTLE settling times from the ctle_settle bench's folder (settle.txt and its waves).",
    )
    parser.add_argument("folder")
    return cli("measure.ctle_settle", parser, lambda args: settle_figures(read_cases(args.folder)), argv)


if __name__ == "__main__":
    sys.exit(main())
