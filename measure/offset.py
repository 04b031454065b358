import argparse
import sys

import numpy as np

from measure import InputError, cli, read_table


def offset_figures(latch, trim, offset_mv):
    latch = np.asarray(latch, dtype=int)
    trim = np.asarray(trim, dtype=int)
    offset_mv = np.asarray(offset_mv, dtype=float)
    keys = list(zip(latch.tolist(), trim.tolist()))
    if len(set(keys)) != len(keys):
        raise InputError("a (latch, trim) pair is measured twice")

    residuals, raws = [], []
    unbracketed = 0
    change, span = 0.0, 0

    # PER LATCH
    for index in np.unique(latch):
        rows = latch == index
        order = np.argsort(trim[rows])
        codes, offsets = trim[rows][order], offset_mv[rows][order]
        if len(codes) < 2:
            raise InputError(f"latch {index}: fewer than two trim codes")
        if 0 not in codes:
            raise InputError(f"latch {index}: trim 0 not measured")

        residuals.append(float(np.min(np.abs(offsets))))
        raws.append(abs(float(offsets[codes == 0][0])))
        if not (offsets.min() <= 0.0 <= offsets.max()):
            unbracketed += 1
        change += float(np.sum(np.abs(np.diff(offsets))))
        span += int(codes[-1] - codes[0])

    return {
        "residual_mv": max(residuals),
        "raw_mv": max(raws),
        "step_mv": change / span,
        "unbracketed": unbracketed,
        "latches": len(residuals),
    }


def figures_from_file(path):
    table = read_table(path, required=("latch", "trim", "offset_mv"))
    return offset_figures(table.integers("latch"), table.integers("trim"), table["offset_mv"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.offset",
        description="Latch offset trim figures from a table with columns latch trim offset_mv.",
    )
    parser.add_argument("file")
    return cli("measure.offset", parser, lambda args: figures_from_file(args.file), argv)


if __name__ == "__main__":
    sys.exit(main())
