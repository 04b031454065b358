import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import InputError  # noqa: E402
from measure.gain import gain_figures, main as gain_main  # noqa: E402
from measure_cli import run_cli as shared_run_cli  # noqa: E402

CODES = np.arange(64)
LOW, SLOPE = 0.2, 0.05  # magnitude gain at code 0 and per code
ATT_DB = 10.0


def run_cli(*args, process=False):
    return shared_run_cli("measure.gain", gain_main, *args, process=process)


def sweep(magnitude):
    gain0 = 20 * np.log10(magnitude)
    att = np.concatenate((np.zeros(64, int), np.ones(64, int)))
    code = np.concatenate((CODES, CODES))
    return att, code, np.concatenate((gain0, gain0 - ATT_DB))


def write_table(path, att, code, gain):
    lines = ["# att code gain_db"] + [f"{a} {c} {g:.9f}" for a, c, g in zip(att, code, gain)]
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN ANSWERS

def test_linear_sweep():
    figures = gain_figures(*sweep(LOW + SLOPE * CODES))
    top = LOW + SLOPE * 63
    assert figures["range_db"] == pytest.approx(20 * np.log10(top / LOW), abs=1e-9)
    assert figures["gain_min_db"] == pytest.approx(20 * np.log10(LOW), abs=1e-9)
    assert figures["gain_max_db"] == pytest.approx(20 * np.log10(top), abs=1e-9)
    assert figures["att_step_db"] == pytest.approx(ATT_DB, abs=1e-9)
    assert figures["linearity_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["codes"] == 64


def test_falling_sweep_is_negative_range():
    figures = gain_figures(*sweep(LOW + SLOPE * CODES[::-1]))
    assert figures["range_db"] < -20
    assert figures["nonmonotonic_steps"] == 2 * 63


def perturbation(large_code, small_code):
    # Bumps of 3 and 1 at two codes, balanced at codes 0 and 63 so that the fitted line stays put.
    bump = np.zeros(64)
    bump[large_code], bump[small_code] = 3.0, 1.0
    moment = np.dot(CODES, bump)
    bump[63] = -moment / 63
    bump[0] = -bump.sum()
    assert np.dot(CODES, bump) == pytest.approx(0, abs=1e-12)
    assert np.max(np.abs(bump)) == pytest.approx(3.0)
    return bump


@pytest.mark.parametrize("large_code, small_code", [(5, 58), (58, 5)])
def test_linearity_worst_either_end(large_code, small_code):
    top = LOW + SLOPE * 63
    delta = 0.01 * top
    magnitude = LOW + SLOPE * CODES + delta * perturbation(large_code, small_code)
    assert gain_figures(*sweep(magnitude))["linearity_pct"] == pytest.approx(3.0, rel=1e-6)


def test_flat_and_falling_steps_counted():
    att, code, gain = sweep(LOW + SLOPE * CODES)
    gain[20] = gain[19]             # att 0, equal to the code below
    gain[64 + 40] = gain[64 + 38]   # att 1, below the code below
    assert gain_figures(att, code, gain)["nonmonotonic_steps"] == 2


def test_row_order_does_not_matter():
    att, code, gain = sweep(LOW + SLOPE * CODES)
    order = np.random.default_rng(7).permutation(len(att))
    assert gain_figures(att[order], code[order], gain[order]) == gain_figures(att, code, gain)


def test_partial_sweep():
    att, code, gain = sweep(LOW + SLOPE * CODES)
    keep = (code % 16 == 0) | (code == 63)
    figures = gain_figures(att[keep], code[keep], gain[keep])
    assert figures["codes"] == 5
    assert figures["range_db"] == pytest.approx(20 * np.log10((LOW + SLOPE * 63) / LOW), abs=1e-9)


# BAD INPUT

def test_missing_att1_fails():
    att, code, gain = sweep(LOW + SLOPE * CODES)
    with pytest.raises(InputError, match="att 1"):
        gain_figures(att[:64], code[:64], gain[:64])


def test_repeated_code_fails():
    att, code, gain = sweep(LOW + SLOPE * CODES)
    code[5] = 4
    with pytest.raises(InputError, match="twice"):
        gain_figures(att, code, gain)


def test_code_out_of_range_fails():
    att, code, gain = sweep(LOW + SLOPE * CODES)
    code[63] = 64
    with pytest.raises(InputError, match="code outside"):
        gain_figures(att, code, gain)


# CLI

def test_cli_known_answer(tmp_path):
    path = write_table(tmp_path / "gain.txt", *sweep(LOW + SLOPE * CODES))
    result, figures = run_cli(path, process=True)
    assert result.returncode == 0, result.stderr
    assert figures["att_step_db"] == pytest.approx(ATT_DB, abs=1e-5)
    assert figures["codes"] == 64
    assert set(figures) == {"range_db", "nonmonotonic_steps", "codes", "linearity_pct",
                            "att_step_db", "gain_min_db", "gain_max_db"}


def test_cli_missing_file(tmp_path):
    result, figures = run_cli(tmp_path / "absent.txt", process=True)
    assert result.returncode == 1 and not figures
    assert "cannot read" in result.stderr


def test_cli_garbled_file(tmp_path):
    path = write_table(tmp_path / "gain.txt", *sweep(LOW + SLOPE * CODES))
    path.write_text(path.read_text().replace("0 7 ", "0 7 x", 1))
    result, figures = run_cli(path)
    assert result.returncode == 1 and not figures
    assert "not a number" in result.stderr
