import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import InputError  # noqa: E402
from measure.energy import (  # noqa: E402
    energy_figures, figures_from_file, main as energy_main, window_mean,
)
from measure_cli import run_cli as shared_run_cli  # noqa: E402

TIME = np.linspace(0, 20e-9, 401)


def run_cli(*args, process=False):
    return shared_run_cli("measure.energy", energy_main, *args, process=process)


def write_currents(path, columns):
    # ngspice wrdata form: vector names, no '#'
    names = ["time", *columns]
    lines = [" ".join(names)]
    data = np.column_stack([TIME, *columns.values()])
    lines += [" ".join(f"{value:.12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def budget_columns():
    # 62 mA from VCC and 1 mA into one CMOS tree, drawn as ngspice reports them
    return {"i(vcc)": np.full_like(TIME, -0.062), "i(vdd_tree)": np.full_like(TIME, -0.001)}


# KNOWN ANSWERS

def test_budget_figures(tmp_path):
    path = write_currents(tmp_path / "i.txt", budget_columns())
    figures = figures_from_file(path, ["vcc=2.5", "vdd_tree=1.2"], ["vdd_tree=8"])
    assert figures["power_vcc_mw"] == pytest.approx(155.0)
    assert figures["power_vdd_tree_mw"] == pytest.approx(9.6)
    assert figures["power_mw"] == pytest.approx(164.6)
    assert figures["energy_pj_per_bit"] == pytest.approx(164.6e-3 / 16e9 * 1e12)


def test_rate_option(tmp_path):
    path = write_currents(tmp_path / "i.txt", budget_columns())
    figures = figures_from_file(path, ["vcc=2.5"], bit_rate=8e9)
    assert figures["energy_pj_per_bit"] == pytest.approx(155e-3 / 8e9 * 1e12)


def test_window_mean_of_ramp():
    # Mean of a ramp over a window is its value at the window's middle.
    ramp = -1e6 * TIME
    assert window_mean(TIME, ramp, 3.3e-9, 11.1e-9) == pytest.approx(-1e6 * 7.2e-9)


def test_window_selects_part():
    current = np.where(TIME < 10e-9, -0.1, -0.05)
    figures = energy_figures(TIME, {"vcc": current}, {"vcc": 2.0}, {}, 12e-9, 20e-9)
    assert figures["power_mw"] == pytest.approx(100.0)


def test_absorbing_source_fails():
    with pytest.raises(InputError, match="absorbs"):
        energy_figures(TIME, {"vcc": np.full_like(TIME, 0.062)}, {"vcc": 2.5}, {})


def test_window_outside_data_fails():
    with pytest.raises(InputError, match="leaves the data"):
        window_mean(TIME, np.zeros_like(TIME), 5e-9, 25e-9)


def test_branch_column_name(tmp_path):
    path = write_currents(tmp_path / "i.txt", {"vcc#branch": np.full_like(TIME, -0.01)})
    assert figures_from_file(path, ["vcc=2.5"])["power_mw"] == pytest.approx(25.0)


def test_unlisted_source_fails(tmp_path):
    path = write_currents(tmp_path / "i.txt", budget_columns())
    with pytest.raises(InputError, match="vdd"):
        figures_from_file(path, ["vcc=2.5", "vdd=1.2"])
    with pytest.raises(InputError, match="without a voltage"):
        figures_from_file(path, ["vcc=2.5"], ["vdd_tree=8"])


# CLI

def test_cli_known_answer(tmp_path):
    path = write_currents(tmp_path / "i.txt", budget_columns())
    result, figures = run_cli(path, "--volts", "vcc=2.5", "vdd_tree=1.2",
                              "--count", "vdd_tree=8", "--start", "2e-9", process=True)
    assert result.returncode == 0, result.stderr
    assert figures["power_mw"] == pytest.approx(164.6, rel=1e-6)
    assert figures["energy_pj_per_bit"] == pytest.approx(10.2875, rel=1e-6)


def test_cli_sign_error(tmp_path):
    path = write_currents(tmp_path / "i.txt", {"i(vcc)": np.full_like(TIME, 0.062)})
    result, figures = run_cli(path, "--volts", "vcc=2.5")
    assert result.returncode == 1 and not figures
    assert "absorbs" in result.stderr


def test_cli_missing_file(tmp_path):
    result, figures = run_cli(tmp_path / "absent.txt", "--volts", "vcc=2.5", process=True)
    assert result.returncode == 1 and not figures


def test_cli_garbled_file(tmp_path):
    path = write_currents(tmp_path / "i.txt", budget_columns())
    lines = path.read_text().splitlines()
    lines[10] = lines[10].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_cli(path, "--volts", "vcc=2.5")
    assert result.returncode == 1 and not figures
    assert "fields" in result.stderr


def test_cli_bad_volts(tmp_path):
    path = write_currents(tmp_path / "i.txt", budget_columns())
    result, figures = run_cli(path, "--volts", "vcc:2.5")
    assert result.returncode == 1 and not figures
