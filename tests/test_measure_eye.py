import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import InputError  # noqa: E402
from measure.eye import align_bits, eye_height, eye_span, eye_width, main as eye_main  # noqa: E402
from measure.prbs import prbs7  # noqa: E402
from measure_cli import run_cli as shared_run_cli  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = 62.5e-12
T0 = 1e-9
LEVEL = 0.1     # V per side of zero
RAMP = 0.3      # edge duration, UI
SHIFT = 0.2     # edge displacement after a run, UI


def run_cli(*args, process=False):
    return shared_run_cli("measure.eye", eye_main, *args, process=process)


def nrz(bits, shift=0.0):
    # Linear edges of RAMP UI at the bit boundaries; an edge that ends a run of two or more
    # bits moves by `shift` UI, which closes the eye on that side by the same amount.
    levels = np.where(np.asarray(bits) == 1, LEVEL, -LEVEL)
    times, values = [T0 - UI], [levels[0]]
    for k in range(len(bits) - 1):
        if levels[k] == levels[k + 1]:
            continue
        delay = shift if k >= 1 and levels[k - 1] == levels[k] else 0.0
        centre = T0 + (k + 0.5 + delay) * UI
        times += [centre - RAMP / 2 * UI, centre + RAMP / 2 * UI]
        values += [levels[k], levels[k + 1]]
    times.append(T0 + len(bits) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def held(levels):
    # Each bit holds its own level over the middle 0.9 UI.
    times, values = [], []
    for k, level in enumerate(levels):
        times += [T0 + (k - 0.45) * UI, T0 + (k + 0.45) * UI]
        values += [level, level]
    return np.array(times), np.array(values)


# HEIGHT

@pytest.mark.parametrize("reverse", [False, True])
def test_height_worst_either_order(reverse):
    ones, zeros = [0.30, 0.25, 0.40], [-0.2, -0.1, -0.3]
    if reverse:
        ones, zeros = ones[::-1], zeros[::-1]
    levels = [level for pair in zip(ones, zeros) for level in pair]
    t, v = held(levels)
    assert eye_height(t, v, UI, T0, [1, 0] * 3) == pytest.approx(0.35, abs=1e-12)


def test_inverted_bits_close_the_eye():
    bits = prbs7(127)
    t, v = nrz(bits)
    assert eye_height(t, v, UI, T0, bits) == pytest.approx(2 * LEVEL)
    assert eye_height(t, v, UI, T0, 1 - bits) == pytest.approx(-2 * LEVEL)
    assert eye_width(t, v, UI, T0, 1 - bits) == 0.0


# WIDTH

def test_clean_eye_is_one_ui():
    bits = prbs7(127)
    t, v = nrz(bits)
    assert eye_span(t, v, UI, T0, bits) == pytest.approx((-0.5, 0.5), abs=1e-9)


def test_late_edges_close_the_left_side():
    bits = prbs7(127)
    t, v = nrz(bits, SHIFT)
    assert eye_span(t, v, UI, T0, bits) == pytest.approx((-0.5 + SHIFT, 0.5), abs=1e-9)
    assert eye_width(t, v, UI, T0, bits) == pytest.approx(1 - SHIFT, abs=1e-9)


def test_early_edges_close_the_right_side():
    bits = prbs7(127)
    t, v = nrz(bits, -SHIFT)
    assert eye_span(t, v, UI, T0, bits) == pytest.approx((-0.5, 0.5 - SHIFT), abs=1e-9)


def test_scan_outside_waveform_fails():
    bits = prbs7(127)
    t, v = nrz(bits)
    with pytest.raises(InputError, match="leave the waveform"):
        eye_width(t, v, UI, T0 - 0.6 * UI, bits)


def test_one_level_only_fails():
    t, v = nrz([1] * 20)
    with pytest.raises(InputError, match="one 1 and one 0"):
        eye_height(t, v, UI, T0, [1] * 20)


# ALIGNMENT

def test_align_bits_finds_offset():
    reference = prbs7(127)
    t, v = nrz(prbs7(200, 13))
    assert align_bits(t, v, UI, T0, reference, count=200) == (13, 0, 200)


def test_align_bits_counts_instants():
    t, v = nrz(prbs7(100, 50))
    offset, errors, compared = align_bits(t, v, UI, T0, prbs7(127))
    assert (offset, errors, compared) == (50, 0, 100)


# CLI

def write_wave(path, t, v):
    # Differential pair around 0.9 V, in ngspice wrdata form.
    lines = [" time            v(outp)         v(outn)"]
    lines += [f" {a:.12e} {0.9 + b / 2:.12e} {0.9 - b / 2:.12e}" for a, b in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cli_known_answer(tmp_path):
    bits = prbs7(127)
    wave = write_wave(tmp_path / "eye.txt", *nrz(bits, SHIFT))
    bits_file = tmp_path / "bits.txt"
    bits_file.write_text("".join(map(str, bits)) + "\n")
    result, figures = run_cli(wave, "--ui", UI, "--t0", T0, "--bits-file", bits_file,
                              "--column", "v(outp)", "--neg", "v(outn)", process=True)
    assert result.returncode == 0, result.stderr
    assert figures["eye_height_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["eye_width_ui"] == pytest.approx(0.8, abs=1e-5)
    assert figures["eye_left_ui"] == pytest.approx(-0.3, abs=1e-5)
    assert figures["eye_bits"] == 127


def test_cli_align(tmp_path):
    wave = write_wave(tmp_path / "eye.txt", *nrz(prbs7(150, 29), SHIFT))
    bits_file = tmp_path / "bits.txt"
    bits_file.write_text(" ".join(map(str, prbs7(127))) + "\n")
    result, figures = run_cli(wave, "--ui", UI, "--t0", T0, "--bits-file", bits_file,
                              "--column", "v(outp)", "--neg", "v(outn)", "--align")
    assert result.returncode == 0, result.stderr
    assert figures["bit_offset"] == 29
    assert figures["sign_errors"] == 0
    assert figures["eye_bits"] == 150
    assert figures["eye_width_ui"] == pytest.approx(0.8, abs=1e-5)


def test_cli_missing_file(tmp_path):
    bits_file = tmp_path / "bits.txt"
    bits_file.write_text("0101\n")
    result, figures = run_cli(tmp_path / "absent.txt", "--ui", UI, "--t0", T0,
                              "--bits-file", bits_file, process=True)
    assert result.returncode == 1 and not figures


def test_cli_garbled_file(tmp_path):
    bits_file = tmp_path / "bits.txt"
    bits_file.write_text("0101\n")
    result, figures = run_cli(CASES / "wave_nan.txt", "--ui", UI, "--t0", T0,
                              "--bits-file", bits_file, "--column", "v(outp)")
    assert result.returncode == 1 and not figures
    assert "NaN" in result.stderr


def test_cli_garbled_bits(tmp_path):
    wave = write_wave(tmp_path / "eye.txt", *nrz(prbs7(127)))
    bits_file = tmp_path / "bits.txt"
    bits_file.write_text("01012\n")
    result, figures = run_cli(wave, "--ui", UI, "--t0", T0, "--bits-file", bits_file,
                              "--column", "v(outp)")
    assert result.returncode == 1 and not figures
    assert "bit string" in result.stderr
