import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import InputError  # noqa: E402
from measure.offset import main as offset_main, offset_figures  # noqa: E402
from measure_cli import run_cli as shared_run_cli  # noqa: E402

TRIMS = np.arange(-32, 32)


def run_cli(*args, process=False):
    return shared_run_cli("measure.offset", offset_main, *args, process=process)


def sweep(raw_offsets, step=-1.0, trims=TRIMS):
    # Each trim step moves the offset by `step` mV.
    latch = np.repeat(np.arange(len(raw_offsets)), len(trims))
    trim = np.tile(trims, len(raw_offsets))
    offset = np.repeat(raw_offsets, len(trims)) + step * trim
    return latch, trim, offset


def write_sweep(path, latch, trim, offset):
    lines = ["# latch trim offset_mv"] + [f"{a} {b} {c:.6f}" for a, b, c in zip(latch, trim, offset)]
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN ANSWERS

@pytest.mark.parametrize("raws", [[3.3, -5.6, 1.2, -2.1], [-2.1, 1.2, -5.6, 3.3]])
def test_trimmed_latches_either_order(raws):
    # 3.3 mV trims to 0.3, -5.6 to 0.4 (worst), 1.2 to 0.2, -2.1 to 0.1
    figures = offset_figures(*sweep(np.array(raws)))
    assert figures["residual_mv"] == pytest.approx(0.4)
    assert figures["raw_mv"] == pytest.approx(5.6)
    assert figures["step_mv"] == pytest.approx(1.0)
    assert figures["unbracketed"] == 0
    assert figures["latches"] == 4


@pytest.mark.parametrize("raws", [[40.0, 1.2], [1.2, -41.0]])
def test_short_trim_range(raws):
    # Codes reach 31 down and 32 up, so both latches stop 9 mV short.
    figures = offset_figures(*sweep(np.array(raws)))
    assert figures["unbracketed"] == 1
    assert figures["residual_mv"] == pytest.approx(9.0)
    assert figures["raw_mv"] == pytest.approx(max(abs(raw) for raw in raws))


def test_positive_step_and_sparse_codes():
    # Every other code swept, 0.5 mV a code in the other direction.
    figures = offset_figures(*sweep(np.array([2.6, -1.3]), step=0.5, trims=np.arange(-32, 32, 2)))
    assert figures["step_mv"] == pytest.approx(0.5)
    assert figures["residual_mv"] == pytest.approx(0.4)


def test_exact_zero_counts_as_bracketed():
    figures = offset_figures([0, 0, 0], [-1, 0, 1], [3.0, 2.0, 0.0])
    assert figures["unbracketed"] == 0
    assert figures["residual_mv"] == 0.0


def test_missing_trim_zero_fails():
    with pytest.raises(InputError, match="trim 0"):
        offset_figures([0, 0], [1, 2], [1.0, 0.0])


def test_repeated_row_fails():
    with pytest.raises(InputError, match="twice"):
        offset_figures([0, 0, 0], [0, 1, 1], [1.0, 0.0, 0.1])


# CLI

def test_cli_known_answer(tmp_path):
    path = write_sweep(tmp_path / "offset.txt", *sweep(np.array([3.3, -5.6, 1.2, -2.1])))
    result, figures = run_cli(path, process=True)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx(
        {"residual_mv": 0.4, "raw_mv": 5.6, "step_mv": 1.0, "unbracketed": 0, "latches": 4}
    )


def test_cli_missing_file(tmp_path):
    result, figures = run_cli(tmp_path / "absent.txt", process=True)
    assert result.returncode == 1 and not figures


def test_cli_garbled_file(tmp_path):
    path = tmp_path / "offset.txt"
    path.write_text("# latch trim offset_mv\n0 0 1.0\n0 1 -0.2mV\n")
    result, figures = run_cli(path)
    assert result.returncode == 1 and not figures
    assert "not a number" in result.stderr


def test_cli_fractional_trim(tmp_path):
    path = tmp_path / "offset.txt"
    path.write_text("# latch trim offset_mv\n0 0 1.0\n0 0.5 -0.2\n")
    result, figures = run_cli(path)
    assert result.returncode == 1 and not figures
