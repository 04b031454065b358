import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import InputError  # noqa: E402
from measure.boost import boost_figures, main as boost_main  # noqa: E402
from measure_cli import run_cli as shared_run_cli  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run_cli(*args, process=False):
    return shared_run_cli("measure.boost", boost_main, *args, process=process)


# KNOWN ANSWERS

def test_rising_boost():
    code = np.arange(8)
    figures = boost_figures(code, 2.0 + 8.0 * code / 7)
    assert figures == pytest.approx(
        {"boost_min_db": 2.0, "boost_max_db": 10.0, "nonmonotonic_steps": 0, "codes": 8}
    )


@pytest.mark.parametrize("reverse", [False, True])
def test_extremes_in_either_order(reverse):
    code = np.arange(8)
    boost = np.array([2.0, 3.1, 4.3, 5.4, 6.6, 7.7, 8.9, 10.0])
    if reverse:
        boost = boost[::-1]
    figures = boost_figures(code, boost)
    assert figures["boost_min_db"] == pytest.approx(2.0)
    assert figures["boost_max_db"] == pytest.approx(10.0)
    assert figures["nonmonotonic_steps"] == (7 if reverse else 0)


def test_flat_step_counted():
    code = np.arange(8)
    boost = np.array([2.0, 3.1, 3.1, 5.4, 6.6, 6.0, 8.9, 10.0])
    assert boost_figures(code, boost)["nonmonotonic_steps"] == 2


def test_bad_codes():
    with pytest.raises(InputError, match="outside"):
        boost_figures(np.array([0, 8]), np.array([2.0, 3.0]))
    with pytest.raises(InputError, match="twice"):
        boost_figures(np.array([0, 0]), np.array([2.0, 3.0]))


# CLI

def test_cli_case_file():
    result, figures = run_cli(CASES / "boost.txt", process=True)
    assert result.returncode == 0, result.stderr
    assert figures == {"boost_min_db": 2.0, "boost_max_db": 10.0, "nonmonotonic_steps": 0, "codes": 8}


def test_cli_missing_file(tmp_path):
    result, figures = run_cli(tmp_path / "absent.txt", process=True)
    assert result.returncode == 1 and not figures
    assert "cannot read" in result.stderr


def test_cli_garbled_file():
    result, figures = run_cli(CASES / "boost_garbled.txt")
    assert result.returncode == 1 and not figures
    assert "boost_garbled.txt:5" in result.stderr


def test_cli_missing_column(tmp_path):
    path = tmp_path / "boost.txt"
    path.write_text("# code boost\n0 2\n1 3\n")
    result, figures = run_cli(path)
    assert result.returncode == 1 and not figures
    assert "boost_db" in result.stderr
