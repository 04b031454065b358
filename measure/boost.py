import argparse
import sys

import numpy as np

from measure import InputError, cli, read_table
from measure.gain import nonmonotonic_steps

CODES = 8


def boost_figures(code, boost_db):
    code = np.asarray(code, dtype=int)
    boost_db = np.asarray(boost_db, dtype=float)
    if np.any((code < 0) | (code >= CODES)):
        raise InputError(f"code outside 0..{CODES - 1}")
    if len(set(code.tolist())) != len(code):
        raise InputError("a code is measured twice")
    return {
        "boost_min_db": float(boost_db.min()),
        "boost_max_db": float(boost_db.max()),
        "nonmonotonic_steps": nonmonotonic_steps(code, boost_db),
        "codes": int(len(code)),
    }


def figures_from_file(path):
    table = read_table(path, required=("code", "boost_db"))
    return boost_figures(table.integers("code"), table["boost_db"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.boost",
        description="CTLE boost figures from a table with columns code boost_db.",
    )
    parser.add_argument("file")
    return cli("measure.boost", parser, lambda args: figures_from_file(args.file), argv)


if __name__ == "__main__":
    sys.exit(main())
