import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.prbs import (  # noqa: E402
    PERIOD, align, branch_figures, decimate, expected_branch_phases, main as prbs_main, prbs7,
)
from measure_cli import run_cli as shared_run_cli  # noqa: E402

# First 20 bits from an all-ones register, worked by hand from s[n] = s[n-6] ^ s[n-7].
FIRST_BITS = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0]


def run_cli(*args, process=False):
    return shared_run_cli("measure.prbs", prbs_main, *args, process=process, number=int)


def branch_rows(first_phase, bits_per_branch, order=range(8)):
    # Branch b carries stream bits b, b+8, b+16...; `order` permutes the branch labels.
    stream = prbs7(8 * bits_per_branch, first_phase)
    rows = []
    for branch, label in zip(range(8), order):
        for index, bit in enumerate(decimate(stream, 8, branch)):
            rows.append((label, index, int(bit)))
    return rows


def write_rows(path, rows):
    path.write_text("# branch index bit\n" + "".join(f"{b} {i} {v}\n" for b, i, v in rows))
    return path


# GENERATOR

def test_sequence_properties():
    sequence = prbs7(PERIOD)
    assert list(prbs7(20)) == FIRST_BITS
    assert sequence.sum() == 64
    assert np.array_equal(prbs7(2 * PERIOD)[PERIOD:], sequence)
    extended = prbs7(PERIOD + 7)
    assert all(extended[n] == extended[n - 6] ^ extended[n - 7] for n in range(7, PERIOD + 7))
    text = "".join(map(str, np.concatenate((sequence, sequence))))
    assert "1111111" in text and "0000000" not in text


@pytest.mark.parametrize("step", [2, 4, 8])
def test_decimation_is_prbs7(step):
    stream = prbs7(PERIOD * step + 3, 11)
    phase, errors, compared = align(decimate(stream, step, 3))
    assert errors == 0 and compared == PERIOD


def test_decimate():
    assert decimate(range(20), 8, 3) == [3, 11, 19]
    with pytest.raises(ValueError):
        decimate(range(20), 0)


# ALIGNMENT

def test_align_known_phase():
    assert align(prbs7(40, 57)) == (57, 0, 40)
    assert align(prbs7(16, 126)) == (126, 0, 16)


def test_align_counts_errors():
    bits = prbs7(60, 90)
    bits[[3, 30, 59]] ^= 1
    assert align(bits) == (90, 3, 60)


def test_align_inverted_stream_is_not_clean():
    phase, errors, compared = align(1 - prbs7(127, 10))
    assert errors > 40


def test_align_rejects_short_and_non_binary():
    with pytest.raises(ValueError, match="at least 16"):
        align(prbs7(15))
    with pytest.raises(ValueError, match="0 or 1"):
        align([0, 1, 2] + [0] * 20)


@pytest.mark.parametrize("first_phase", [0, 40, 126])
def test_branch_phases(first_phase):
    stream = prbs7(8 * PERIOD, first_phase)
    for branch, phase in enumerate(expected_branch_phases(first_phase)):
        assert np.array_equal(decimate(stream, 8, branch), prbs7(PERIOD, phase))


def test_branch_phases_differ():
    assert len(set(expected_branch_phases(0))) == 8


# BRANCH FILES

def test_clean_branches():
    rows = branch_rows(5, 20)
    figures = branch_figures(*np.array(rows).T)
    assert figures["errors"] == 0
    assert figures["bits"] == 160
    assert figures["branches"] == 8
    assert figures["order_errors"] == 0
    assert [figures[f"phase_b{b}"] for b in range(8)] == expected_branch_phases(5)


def test_swapped_branches():
    figures = branch_figures(*np.array(branch_rows(5, 20, order=[0, 1, 5, 3, 4, 2, 6, 7])).T)
    assert figures["errors"] == 0
    assert figures["order_errors"] == 2


def test_branches_starting_late():
    # Indices that start at 4 still give each branch's phase at index 0.
    rows = [row for row in branch_rows(77, 24) if row[1] >= 4]
    figures = branch_figures(*np.array(rows).T)
    assert figures["order_errors"] == 0
    assert figures["phase_b0"] == expected_branch_phases(77)[0]


def test_cli_counts_errors(tmp_path):
    rows = branch_rows(5, 20)
    for position in (7, 45):
        branch, index, bit = rows[position]
        rows[position] = (branch, index, 1 - bit)
    result, figures = run_cli(write_rows(tmp_path / "bits.txt", rows), process=True)
    assert result.returncode == 0, result.stderr
    assert figures["errors"] == 2
    assert figures["bits"] == 160
    assert figures["order_errors"] == 0


def test_cli_missing_file(tmp_path):
    result, figures = run_cli(tmp_path / "absent.txt", process=True)
    assert result.returncode == 1 and not figures


def test_cli_garbled_file(tmp_path):
    rows = branch_rows(5, 20)
    rows[3] = (rows[3][0], rows[3][1], 2)
    result, figures = run_cli(write_rows(tmp_path / "bits.txt", rows))
    assert result.returncode == 1 and not figures
    assert "0 or 1" in result.stderr


def test_cli_skipped_index(tmp_path):
    rows = [row for row in branch_rows(5, 20) if not (row[0] == 3 and row[1] == 10)]
    result, figures = run_cli(write_rows(tmp_path / "bits.txt", rows))
    assert result.returncode == 1 and not figures
    assert "skip" in result.stderr
