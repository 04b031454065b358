import argparse
import sys

import numpy as np

from measure import InputError, cli, read_table

CODES = 64


def nonmonotonic_steps(codes, gains):
    order = np.argsort(codes)
    return int(np.sum(np.diff(gains[order]) <= 0))


def linearity_pct(codes, gain_db):
    """Largest deviation of the magnitude gain from a straight line, in % of the line at the top code."""
    magnitude = 10.0 ** (gain_db / 20.0)
    slope, intercept = np.polyfit(codes, magnitude, 1)
    fitted = slope * codes + intercept
    top = slope * codes.max() + intercept
    if top <= 0:
        raise InputError("fitted magnitude gain at the highest code is not positive")
    return float(np.max(np.abs(magnitude - fitted)) / top * 100.0)


def gain_figures(att, code, gain_db):
    att = np.asarray(att, dtype=int)
    code = np.asarray(code, dtype=int)
    gain_db = np.asarray(gain_db, dtype=float)

    # CHECKS
    if not set(np.unique(att)) <= {0, 1}:
        raise InputError("att must be 0 or 1")
    if np.any((code < 0) | (code >= CODES)):
        raise InputError(f"code outside 0..{CODES - 1}")
    keys = list(zip(att.tolist(), code.tolist()))
    if len(set(keys)) != len(keys):
        raise InputError("an (att, code) pair is measured twice")
    for setting in (0, 1):
        if np.count_nonzero(att == setting) < (3 if setting == 0 else 1):
            raise InputError(f"too few codes measured at att {setting}")

    # ATT 0 SWEEP
    low = att == 0
    codes0, gains0 = code[low], gain_db[low]
    order = np.argsort(codes0)
    codes0, gains0 = codes0[order], gains0[order]

    # ATT STEP
    gains1 = dict(zip(code[~low].tolist(), gain_db[~low].tolist()))
    common = [c for c in codes0.tolist() if c in gains1]
    if not common:
        raise InputError("no code measured at both att settings")
    by_code0 = dict(zip(codes0.tolist(), gains0.tolist()))
    att_step = float(np.mean([by_code0[c] - gains1[c] for c in common]))

    steps = nonmonotonic_steps(code[low], gain_db[low]) + nonmonotonic_steps(
        code[~low], gain_db[~low]
    )
    return {
        "range_db": float(gains0[-1] - gains0[0]),
        "nonmonotonic_steps": steps,
        "codes": int(len(codes0)),
        "linearity_pct": linearity_pct(codes0.astype(float), gains0),
        "att_step_db": att_step,
        "gain_min_db": float(gains0.min()),
        "gain_max_db": float(gains0.max()),
    }


def figures_from_file(path):
    table = read_table(path, required=("att", "code", "gain_db"))
    return gain_figures(table.integers("att"), table.integers("code"), table["gain_db"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.gain",
        description="VGA gain figures from a table with columns att code gain_db.",
    )
    parser.add_argument("file")
    return cli("measure.gain", parser, lambda args: figures_from_file(args.file), argv)


if __name__ == "__main__":
    sys.exit(main())
