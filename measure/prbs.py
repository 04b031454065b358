import argparse
import sys

import numpy as np

from measure import InputError, cli, read_table

PERIOD = 127
MIN_BITS = 16


# GENERATOR

def _sequence():
    # The x^7 + x^6 + 1 register {r[5:0], r[6] ^ r[5]} seeded with ones, so s[n] = s[n-6] ^ s[n-7].
    # The RTL checker and the bench source must use these same taps and seed.
    state = 0x7F
    bits = []
    for _ in range(PERIOD):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=np.uint8)


SEQUENCE = _sequence()


def prbs7(count, phase=0):
    """count bits of the PRBS7, starting at bit `phase` of one period."""
    if count < 0:
        raise ValueError("negative bit count")
    return SEQUENCE[(phase + np.arange(count)) % PERIOD].copy()


def decimate(sequence, n, start=0):
    if n < 1 or start < 0:
        raise ValueError("decimation needs n >= 1 and start >= 0")
    return list(sequence)[start::n]


# ALIGNMENT

def _as_bits(bits):
    values = np.asarray(bits)
    if values.ndim != 1:
        raise ValueError("bits must be a flat list")
    if not np.all((values == 0) | (values == 1)):
        raise ValueError("bits must be 0 or 1")
    return values.astype(np.uint8)


def align(bits):
    """Phase of the PRBS7 that best matches `bits`, as (phase, errors, compared)."""
    bits = _as_bits(bits)
    if len(bits) < MIN_BITS:
        raise ValueError(f"{len(bits)} bits received, at least {MIN_BITS} needed to align")
    index = (np.arange(PERIOD)[:, None] + np.arange(len(bits))[None, :]) % PERIOD
    errors = np.count_nonzero(SEQUENCE[index] != bits[None, :], axis=1)
    phase = int(np.argmin(errors))
    return phase, int(errors[phase]), int(len(bits))


def _decimation_shift(step):
    # s[step * j] = s[j + shift] for a power-of-two step, which holds for any m-sequence.
    phase, errors, _ = align(prbs7(PERIOD * step)[::step])
    if errors:
        raise RuntimeError(f"PRBS7 decimated by {step} is not a PRBS7")
    return phase


_SHIFT = {step: _decimation_shift(step) for step in (1, 2, 4, 8)}


def expected_branch_phases(first_phase, branches=8):
    """Phase of the PRBS7 that each of `branches` branches carries from a stream starting at first_phase."""
    if branches not in _SHIFT:
        raise ValueError("branches must be 1, 2, 4 or 8")
    inverse = pow(branches, -1, PERIOD)
    return [((first_phase + branch) * inverse + _SHIFT[branches]) % PERIOD
            for branch in range(branches)]


# BRANCH FILE

def branch_figures(branch, index, bit, branches=8):
    branch = np.asarray(branch, dtype=int)
    index = np.asarray(index, dtype=int)
    bit = np.asarray(bit)
    if np.any((branch < 0) | (branch >= branches)):
        raise InputError(f"branch outside 0..{branches - 1}")

    phases = {}
    errors = compared = 0
    for number in np.unique(branch).tolist():
        rows = branch == number
        order = np.argsort(index[rows])
        indices, bits = index[rows][order], bit[rows][order]
        if np.any(np.diff(indices) != 1):
            raise InputError(f"branch {number}: bit indices repeat or skip")
        phase, branch_errors, branch_compared = align(bits)
        phases[number] = (phase - int(indices[0])) % PERIOD
        errors += branch_errors
        compared += branch_compared

    # BIT ORDER
    order_errors = min(
        sum(phases[number] != expected[number] for number in phases)
        for expected in (expected_branch_phases(first, branches) for first in range(PERIOD))
    )

    figures = {
        "errors": errors,
        "bits": compared,
        "branches": len(phases),
        "order_errors": int(order_errors),
    }
    for number in sorted(phases):
        figures[f"phase_b{number}"] = phases[number]
    return figures


def figures_from_file(path, branches=8):
    table = read_table(path, required=("branch", "index", "bit"))
    return branch_figures(
        table.integers("branch"), table.integers("index"), table.integers("bit"), branches
    )


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.prbs",
        description="PRBS7 check of received branches from a table with columns branch index bit.",
    )
    parser.add_argument("file")
    parser.add_argument("--branches", type=int, default=8, help="branches of the demux (1, 2, 4 or 8)")
    return cli(
        "measure.prbs", parser, lambda args: figures_from_file(args.file, args.branches), argv
    )


if __name__ == "__main__":
    sys.exit(main())
