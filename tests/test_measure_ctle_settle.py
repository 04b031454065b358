import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import InputError  # noqa: E402
from measure.ctle_settle import (  # noqa: E402
    CODE_CHANGE, PERIOD, POWERUP, cycle_amplitudes, main as settle_main, settle_figures, settle_time,
)
from measure_cli import run_cli as shared_run_cli  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ctle_settle"


def run_cli(*args, process=False):
    return shared_run_cli("measure.ctle_settle", settle_main, *args, process=process)


def wave(envelope, stop, step=2e-12, square=False):
    time = np.arange(int(round(stop / step)) + 1) * step
    carrier = np.sin(2 * np.pi * time / PERIOD + 0.7)
    if square:
        carrier = np.sign(carrier)
    return time, envelope(time) * carrier


def step_at(when, before, after):
    return lambda time: np.where(time < when, before, after)


# AMPLITUDE

def test_sine_amplitude():
    time, vout = wave(lambda t: 0.08, 5e-9)
    ends, amplitude = cycle_amplitudes(time, vout)
    assert len(ends) == 40
    assert ends[0] == pytest.approx(PERIOD)
    assert amplitude == pytest.approx(np.full(40, 0.08), rel=2e-3)


def test_square_gives_its_fundamental():
    time, vout = wave(lambda t: 0.05, 5e-9, step=0.5e-12, square=True)
    _, amplitude = cycle_amplitudes(time, vout)
    assert np.median(amplitude) == pytest.approx(4 / math.pi * 0.05, rel=5e-3)


def test_uneven_steps():
    time = np.cumsum(np.tile([1e-12, 3e-12, 0.5e-12, 4e-12], 600))
    vout = 0.1 * np.sin(2 * np.pi * time / PERIOD)
    _, amplitude = cycle_amplitudes(time - time[0], vout)
    assert amplitude == pytest.approx(np.full(len(amplitude), 0.1), rel=5e-3)


def test_time_must_increase():
    with pytest.raises(InputError, match="increase"):
        cycle_amplitudes(np.array([0, 1e-12, 1e-12, 2e-12]), np.zeros(4))
    with pytest.raises(InputError, match="period"):
        cycle_amplitudes(np.array([0, 50e-12]), np.zeros(2))


# SETTLING

def test_step_settles_at_the_step():
    time, vout = wave(step_at(3e-9, 0.04, 0.1), 12e-9)
    settle, final = settle_time(*cycle_amplitudes(time, vout), event=0.0)
    assert settle == pytest.approx(3e-9, abs=1e-12)
    assert final == pytest.approx(0.1, rel=1e-3)


def test_overshoot_counts_as_well():
    time, vout = wave(step_at(4e-9, 0.15, 0.1), 12e-9)
    settle, _ = settle_time(*cycle_amplitudes(time, vout), event=0.0)
    assert settle == pytest.approx(4e-9, abs=1e-12)


def test_exponential_from_the_event():
    # half of the change left at the event, 1 ns time constant: 2% is reached after ln(25) ns
    def envelope(time):
        after = np.clip(time - 2e-9, 0, None)
        return np.where(time < 2e-9, 0.1, 0.2 * (1 - 0.5 * np.exp(-after / 1e-9)))
    time, vout = wave(envelope, 14e-9)
    settle, _ = settle_time(*cycle_amplitudes(time, vout), event=2e-9)
    assert settle == pytest.approx(math.log(25) * 1e-9, abs=PERIOD)


def test_within_tolerance_from_the_start():
    time, vout = wave(lambda t: 0.1 * (1 + 0.01 * np.exp(-t / 1e-9)), 10e-9)
    settle, _ = settle_time(*cycle_amplitudes(time, vout), event=0.0)
    assert settle == 0.0


def test_change_before_the_event_is_not_counted():
    time, vout = wave(step_at(1e-9, 0.05, 0.1), 10e-9)
    settle, _ = settle_time(*cycle_amplitudes(time, vout), event=2e-9)
    assert settle == 0.0


def test_still_moving_fails():
    time, vout = wave(lambda t: 0.1 * (1 - np.exp(-t / 8e-9)), 12e-9)
    with pytest.raises(InputError, match="still moving"):
        settle_time(*cycle_amplitudes(time, vout), event=0.0)


def test_too_short_after_the_event():
    time, vout = wave(lambda t: 0.1, 5e-9)
    with pytest.raises(InputError, match="too short"):
        settle_time(*cycle_amplitudes(time, vout), event=2e-9)


def test_no_signal_fails():
    time, vout = wave(lambda t: 0.0, 8e-9)
    with pytest.raises(InputError, match="no signal"):
        settle_time(*cycle_amplitudes(time, vout), event=0.0)


# WORST CASES

def case(kind, from_code, to_code, settle, event=0.0):
    time, vout = wave(step_at(event + settle, 0.05, 0.1), event + settle + 6e-9)
    return (kind, from_code, to_code, event, time, vout)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_either_order(reverse):
    powerups = [case(POWERUP, 4, 4, 3e-9), case(POWERUP, 7, 7, 6e-9)]
    changes = [case(CODE_CHANGE, 0, 4, 2e-9, 2e-9), case(CODE_CHANGE, 4, 0, 5e-9, 2e-9)]
    if reverse:
        powerups, changes = powerups[::-1], changes[::-1]
    figures = settle_figures(powerups + changes)
    assert figures["powerup_settle_ns"] == pytest.approx(6.0, abs=1e-3)
    assert figures["code_settle_ns"] == pytest.approx(5.0, abs=1e-3)
    assert figures["powerup_4_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["code_4_to_0_ns"] == pytest.approx(5.0, abs=1e-3)
    assert figures["code_0_to_4_amplitude_mv"] == pytest.approx(100.0, rel=1e-3)


def test_powerup_against_the_settled_code_change():
    # the power-up ends 1.5% low: against the settled amplitude of the change to the same code
    # it enters the 2% band at 5 ns, not at its own step at 3 ns
    def envelope(time):
        return np.where(time < 3e-9, 0.05, np.where(time < 5e-9, 0.0975, 0.0985))
    time, vout = wave(envelope, 12e-9)
    powerup = (POWERUP, 4, 4, 0.0, time, vout)
    figures = settle_figures([powerup, case(CODE_CHANGE, 0, 4, 2e-9, 2e-9)])
    assert figures["powerup_4_ns"] == pytest.approx(5.0, abs=1e-3)
    assert figures["powerup_4_amplitude_mv"] == pytest.approx(100.0, rel=1e-3)
    alone = settle_figures([powerup, case(CODE_CHANGE, 0, 7, 2e-9, 2e-9)])
    assert alone["powerup_4_ns"] == pytest.approx(3.0, abs=1e-3)


def test_powerup_short_of_the_settled_amplitude():
    time, vout = wave(step_at(3e-9, 0.05, 0.095), 12e-9)
    with pytest.raises(InputError, match="settled amplitude"):
        settle_figures([(POWERUP, 4, 4, 0.0, time, vout), case(CODE_CHANGE, 0, 4, 2e-9, 2e-9)])


def test_each_kind_is_needed():
    with pytest.raises(InputError, match="code change"):
        settle_figures([case(POWERUP, 4, 4, 3e-9)])
    with pytest.raises(InputError, match="power-up"):
        settle_figures([case(CODE_CHANGE, 0, 4, 2e-9, 2e-9)])
    with pytest.raises(InputError, match="kind"):
        settle_figures([case(2, 0, 4, 2e-9)])


# CLI

def test_cli_case_folder():
    result, figures = run_cli(CASES, process=True)
    assert result.returncode == 0, result.stderr
    assert figures["powerup_settle_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["code_settle_ns"] == pytest.approx(3.25, abs=0.13)
    # linear interpolation between 8 samples a period keeps sinc(1/8) squared of the fundamental
    assert figures["powerup_4_amplitude_mv"] == pytest.approx(200.0 * np.sinc(1 / 8) ** 2, rel=2e-3)


def test_cli_missing_folder(tmp_path):
    result, figures = run_cli(tmp_path / "absent", process=True)
    assert result.returncode == 1 and not figures
    assert "cannot read" in result.stderr


def test_cli_missing_wave(tmp_path):
    (tmp_path / "settle.txt").write_text((CASES / "settle.txt").read_text())
    (tmp_path / "settle_44.txt").write_text((CASES / "settle_44.txt").read_text())
    result, figures = run_cli(tmp_path)
    assert result.returncode == 1 and not figures
    assert "settle_104.txt" in result.stderr


def test_cli_garbled_wave(tmp_path):
    (tmp_path / "settle.txt").write_text((CASES / "settle.txt").read_text())
    (tmp_path / "settle_104.txt").write_text((CASES / "settle_104.txt").read_text())
    lines = (CASES / "settle_44.txt").read_text().splitlines()
    lines[5] = lines[5].split()[0] + " nan"
    (tmp_path / "settle_44.txt").write_text("\n".join(lines) + "\n")
    result, figures = run_cli(tmp_path)
    assert result.returncode == 1 and not figures
    assert "settle_44.txt:6" in result.stderr


def test_cli_truncated_wave(tmp_path):
    (tmp_path / "settle.txt").write_text((CASES / "settle.txt").read_text())
    (tmp_path / "settle_104.txt").write_text((CASES / "settle_104.txt").read_text())
    lines = (CASES / "settle_44.txt").read_text().splitlines()
    (tmp_path / "settle_44.txt").write_text("\n".join(lines[:200]) + "\n")
    result, figures = run_cli(tmp_path)
    assert result.returncode == 1 and not figures
    assert "too short" in result.stderr
