import argparse
import sys

import numpy as np

from measure import cli, read_table


def ampm_figures(delay_ps):
    delay_ps = np.asarray(delay_ps, dtype=float)
    return {
        "spread_ps": float(delay_ps.max() - delay_ps.min()),
        "delay_min_ps": float(delay_ps.min()),
        "delay_max_ps": float(delay_ps.max()),
        "rows": int(len(delay_ps)),
    }


def figures_from_file(path):
    table = read_table(path, required=("att", "code", "swing_mvppd", "delay_ps"))
    return ampm_figures(table["delay_ps"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.ampm",
        description="AM-to-PM figures from a table with columns att code swing_mvppd delay_ps.",
    )
    parser.add_argument("file")
    return cli("measure.ampm", parser, lambda args: figures_from_file(args.file), argv)


if __name__ == "__main__":
    sys.exit(main())
