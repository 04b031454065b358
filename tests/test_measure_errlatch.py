import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import InputError  # noqa: E402
from measure.errlatch import errlatch_figures, main as errlatch_main  # noqa: E402
from measure_cli import run_cli as shared_run_cli  # noqa: E402

PERIOD = 125e-12
CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]


def run_cli(*args, process=False):
    return shared_run_cli("measure.errlatch", errlatch_main, *args, process=process)


def wave(threshold, after, one=0.19, zero=0.19, samples=48, sign=1):
    # Even clock periods hold a ramped decision, odd ones a sure decision of sign `after`.
    time = np.arange(0, samples * PERIOD, 1e-12)
    period = np.floor(time / PERIOD + 0.5).astype(int)
    level = threshold - 0.01 + 0.02 * time / time[-1]
    pattern = np.where(period % 2 == 0, 1.0, -1.0)
    ck = 0.2 * np.sin(2 * np.pi * time / PERIOD)
    start = np.floor(time / PERIOD) * PERIOD
    ramp_one = np.interp(start, time, level) > threshold
    decided_one = np.where(np.floor(time / PERIOD).astype(int) % 2 == 0, ramp_one, after > 0)
    vq = sign * np.where(decided_one, one, -zero)
    return time, level, pattern, ck, vq


def sweep(line, memory=0.003, **options):
    return {(code, after): wave(line(code) + after * -memory, after, **options)
            for code in CODES for after in (-1, 1)}


def write_folder(folder, waves, need_mv=111.0):
    for (code, after), (time, level, pattern, ck, vq) in waves.items():
        rows = [" time code after level pattern ck vq"]
        rows += [f" {t:.7e} {code} {after} {a:.7e} {b:.7e} {c:.7e} {d:.7e}"
                 for t, a, b, c, d in zip(time, level, pattern, ck, vq)]
        (folder / f"errlatch_c{code}_{after}.txt").write_text("\n".join(rows) + "\n")
    (folder / "need.txt").write_text(f"# need_mv\n{need_mv}\n")
    return folder


# KNOWN ANSWERS

def test_straight_line_with_memory():
    figures = errlatch_figures(sweep(lambda code: 0.002 + 0.0025 * code), 111.0)
    assert figures["threshold_mv"] == pytest.approx(2.0, abs=0.5)
    assert figures["slope_mv_per_code"] == pytest.approx(2.5, abs=0.02)
    assert figures["memory_mv"] == pytest.approx(3.0, abs=0.5)
    assert figures["linearity_mv"] < 1.0  # two ramp steps of 0.87 mV
    assert figures["nonmonotonic_steps"] == 0
    assert figures["decision_overlaps"] == 0
    assert figures["codes"] == len(CODES)


def test_step_back_is_counted():
    # code 32 sits 25 mV low, below code 24
    line = lambda code: 0.002 + 0.0025 * code - 0.025 * (code == 32)  # noqa: E731
    figures = errlatch_figures(sweep(line), 111.0)
    assert figures["nonmonotonic_steps"] == 1
    assert figures["linearity_mv"] > 15


@pytest.mark.parametrize("one, zero", [(0.15, 0.18), (0.18, 0.15)])
def test_smaller_level_sets_the_margin(one, zero):
    figures = errlatch_figures(sweep(lambda code: 0.0025 * code, one=one, zero=zero), 111.0)
    assert figures["one_mv"] == pytest.approx(one * 1e3)
    assert figures["zero_mv"] == pytest.approx(zero * 1e3)
    assert figures["level_margin_mv"] == pytest.approx(150 - 111.0)


# BAD WAVES

def test_swapped_output_is_refused():
    with pytest.raises(InputError, match="fall"):
        errlatch_figures(sweep(lambda code: 0.0025 * code, sign=-1), 111.0)


def test_unbracketed_ramp_is_refused():
    waves = sweep(lambda code: 0.0025 * code)
    time, level, pattern, ck, vq = waves[(32, 1)]
    waves[(32, 1)] = (time, level, pattern, ck, np.full_like(vq, 0.19))
    with pytest.raises(InputError, match="bracket"):
        errlatch_figures(waves, 111.0)


# COMMAND LINE

def test_cli_prints_figures(tmp_path):
    write_folder(tmp_path, sweep(lambda code: 0.001 + 0.002 * code))
    result, figures = run_cli(tmp_path, process=True)
    assert result.returncode == 0, result.stderr
    assert figures["slope_mv_per_code"] == pytest.approx(2.0, abs=0.02)
    assert figures["need_mv"] == pytest.approx(111.0)


def test_cli_missing_need_fails(tmp_path):
    write_folder(tmp_path, sweep(lambda code: 0.002 * code))
    (tmp_path / "need.txt").unlink()
    result, _ = run_cli(tmp_path)
    assert result.returncode == 1
    assert "need.txt" in result.stderr


def test_cli_missing_ramp_fails(tmp_path):
    write_folder(tmp_path, sweep(lambda code: 0.002 * code))
    (tmp_path / "errlatch_c40_1.txt").unlink()
    result, _ = run_cli(tmp_path)
    assert result.returncode == 1
    assert "code 40" in result.stderr


def test_cli_garbled_wave_fails(tmp_path):
    write_folder(tmp_path, sweep(lambda code: 0.002 * code))
    path = tmp_path / "errlatch_c8_-1.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    result, _ = run_cli(tmp_path)
    assert result.returncode == 1
