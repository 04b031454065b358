import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.ampm import ampm_figures, figures_from_file, main as ampm_main  # noqa: E402
from measure_cli import run_cli as shared_run_cli  # noqa: E402


def run_cli(*args, process=False):
    return shared_run_cli("measure.ampm", ampm_main, *args, process=process)


def write_sweep(path, delay):
    # Rows in the order of the bench: att, code, then swing 200 to 1000 mVppd.
    lines = ["# att code swing_mvppd delay_ps"]
    rows = [(a, c, s) for a in (0, 1) for c in (0, 16, 32, 48, 63) for s in range(200, 1001, 200)]
    for (att, code, swing), value in zip(rows, delay):
        lines.append(f"{att} {code} {swing} {value}")
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN ANSWERS

@pytest.mark.parametrize("late_first", [False, True])
def test_spread_either_order(tmp_path, late_first):
    delay = np.full(50, 40.0)
    delay[0], delay[-1] = (43.5, 38.5) if late_first else (38.5, 43.5)
    figures = figures_from_file(write_sweep(tmp_path / "ampm.txt", delay))
    assert figures == pytest.approx(
        {"spread_ps": 5.0, "delay_min_ps": 38.5, "delay_max_ps": 43.5, "rows": 50}
    )


def test_negative_delays_spread_is_positive():
    assert ampm_figures([-2.0, 1.0, -0.5])["spread_ps"] == pytest.approx(3.0)


# CLI

def test_cli_known_answer(tmp_path):
    delay = 40.0 + 0.01 * np.arange(50)
    result, figures = run_cli(write_sweep(tmp_path / "ampm.txt", delay), process=True)
    assert result.returncode == 0, result.stderr
    assert figures["spread_ps"] == pytest.approx(0.49, abs=1e-9)
    assert figures["rows"] == 50


def test_cli_missing_file(tmp_path):
    result, figures = run_cli(tmp_path / "absent.txt", process=True)
    assert result.returncode == 1 and not figures


def test_cli_garbled_file(tmp_path):
    path = tmp_path / "ampm.txt"
    path.write_text("# att code swing_mvppd delay_ps\n0 0 200 40.1\n0 0 400\n")
    result, figures = run_cli(path)
    assert result.returncode == 1 and not figures
    assert "fields" in result.stderr


def test_cli_missing_column(tmp_path):
    path = tmp_path / "ampm.txt"
    path.write_text("# att code delay_ps\n0 0 40.1\n")
    result, figures = run_cli(path)
    assert result.returncode == 1 and not figures
    assert "swing_mvppd" in result.stderr
