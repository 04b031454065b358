import argparse
import sys

import numpy as np

from measure import InputError, cli, read_table

Z0 = 100.0
FMAX = 8e9
GAMMA_FLOOR = 1e-12  # an exact match would give an infinite figure; 240 dB stands for it


def return_loss_db(z, z0=Z0):
    z = np.asarray(z, dtype=complex)
    denominator = z + z0
    if np.any(denominator == 0):
        raise InputError(f"impedance equal to -{z0} ohm")
    gamma = np.abs((z - z0) / denominator)
    return -20.0 * np.log10(np.maximum(gamma, GAMMA_FLOOR))


def return_loss_figures(freq_hz, zre, zim, z0=Z0, fmax=FMAX, settings=None):
    """Worst row at or below fmax, with the settings (att, code) it was measured at."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    inside = freq_hz <= fmax
    if not np.any(inside):
        raise InputError(f"no point at or below {fmax:g} Hz")
    z = np.asarray(zre, dtype=float)[inside] + 1j * np.asarray(zim, dtype=float)[inside]
    loss = return_loss_db(z, z0)
    worst = int(np.argmin(loss))
    figures = {
        "min_db": float(loss[worst]),
        "freq_at_min_hz": float(freq_hz[inside][worst]),
        "points": int(np.count_nonzero(inside)),
    }
    for name, values in (settings or {}).items():
        figures[f"{name}_at_min"] = int(np.asarray(values)[inside][worst])
    return figures


def figures_from_file(path, z0=Z0, fmax=FMAX):
    table = read_table(path, required=("freq_hz", "zre", "zim"))
    settings = {name: table.integers(name) for name in ("att", "code") if name in table}
    return return_loss_figures(
        table["freq_hz"], table["zre"], table["zim"], z0, fmax, settings
    )


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.return_loss",
        description="Differential return loss from a table with columns freq_hz zre zim (ohm).",
    )
    parser.add_argument("file")
    parser.add_argument("--z0", type=float, default=Z0, help="reference impedance, ohm")
    parser.add_argument("--fmax", type=float, default=FMAX, help="highest frequency counted, Hz")
    return cli(
        "measure.return_loss",
        parser,
        lambda args: figures_from_file(args.file, args.z0, args.fmax),
        argv,
    )


if __name__ == "__main__":
    sys.exit(main())
