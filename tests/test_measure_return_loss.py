import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import InputError  # noqa: E402
from measure.return_loss import (  # noqa: E402
    main as return_loss_main, return_loss_db, return_loss_figures,
)
from measure_cli import run_cli as shared_run_cli  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run_cli(*args, process=False):
    return shared_run_cli("measure.return_loss", return_loss_main, *args, process=process)


# KNOWN ANSWERS

def test_single_values():
    # 150 ohm reflects 0.2, 50 ohm reflects 1/3, 100 + j100 reflects 1/sqrt(5)
    assert return_loss_db(150.0) == pytest.approx(13.9794, abs=1e-4)
    assert return_loss_db(50.0) == pytest.approx(9.5424, abs=1e-4)
    assert return_loss_db(100 + 100j) == pytest.approx(6.9897, abs=1e-4)
    assert return_loss_db(100.0) == pytest.approx(240.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_either_order(reverse):
    freq = np.array([1e9, 4e9, 6e9])
    zre = np.array([150.0, 50.0, 110.0])
    if reverse:
        freq, zre = freq[::-1], zre[::-1]
    figures = return_loss_figures(freq, zre, np.zeros(3))
    assert figures["min_db"] == pytest.approx(9.5424, abs=1e-4)
    assert figures["freq_at_min_hz"] == 4e9
    assert figures["points"] == 3


def test_no_point_in_band_fails():
    with pytest.raises(InputError, match="no point"):
        return_loss_figures([9e9, 10e9], [100.0, 100.0], [0.0, 0.0])


# CLI

def test_cli_case_file():
    # The 8 GHz row counts, the worse 9 GHz row does not.
    result, figures = run_cli(CASES / "return_loss.txt", process=True)
    assert result.returncode == 0, result.stderr
    assert figures["min_db"] == pytest.approx(6.9897, abs=1e-4)
    assert figures["freq_at_min_hz"] == 8e9
    assert figures["points"] == 3


def test_cli_fmax_option():
    result, figures = run_cli(CASES / "return_loss.txt", "--fmax", "1e10")
    assert result.returncode == 0, result.stderr
    assert figures["min_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["points"] == 4


def test_cli_missing_file(tmp_path):
    result, figures = run_cli(tmp_path / "absent.txt", process=True)
    assert result.returncode == 1 and not figures


def test_cli_garbled_file(tmp_path):
    path = tmp_path / "rl.txt"
    path.write_text("# freq_hz zre zim\n1e9 100 0\n2e9 100 NaN\n")
    result, figures = run_cli(path)
    assert result.returncode == 1 and not figures
    assert "NaN" in result.stderr


# SETTINGS

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_setting_in_either_order(reverse):
    # att 1 code 63 reflects 1/3 at 4 GHz, every other row 0.2 or less
    freq = np.array([1e9, 4e9, 1e9, 4e9])
    zre = np.array([150.0, 110.0, 120.0, 50.0])
    settings = {"att": np.array([0, 0, 1, 1]), "code": np.array([40, 40, 63, 63])}
    if reverse:
        freq, zre = freq[::-1], zre[::-1]
        settings = {name: values[::-1] for name, values in settings.items()}
    figures = return_loss_figures(freq, zre, np.zeros(4), settings=settings)
    assert figures["min_db"] == pytest.approx(9.5424, abs=1e-4)
    assert figures["att_at_min"] == 1 and figures["code_at_min"] == 63
    assert figures["points"] == 4


def test_cli_settings_file():
    result, figures = run_cli(CASES / "return_loss_cases.txt", process=True)
    assert result.returncode == 0, result.stderr
    assert figures["min_db"] == pytest.approx(9.5424, abs=1e-4)
    assert figures["freq_at_min_hz"] == 4e9
    assert figures["att_at_min"] == 1 and figures["code_at_min"] == 63
    assert figures["points"] == 4


def test_cli_fractional_code_fails(tmp_path):
    path = tmp_path / "rl.txt"
    path.write_text("# att code freq_hz zre zim\n0 40.5 1e9 100 0\n")
    result, figures = run_cli(path)
    assert result.returncode == 1 and not figures
