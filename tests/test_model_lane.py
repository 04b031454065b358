import contextlib
import io
from pathlib import Path

import numpy as np
import pytest

from model import InputError
from model.characterisation import load
from model.lane import clock_phase, error_pct, eye_height, main, read_bits, read_codes, summer_samples
from model.pulse import Link

CASE = Path(__file__).resolve().parent / "cases" / "model_synthetic"

CODES = "vga_code 20\natt 0\nctle_code 5\nh1_code 4\ntrim_de 1\ntrim_do -2\ntrim_ee 0\ntrim_eo 3\ndlev_code 63\n"


def prbs7(count):
    state, out = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return np.array(out, dtype=np.uint8)


# EYE ON THE LANE'S BITS

def test_main_cursor_alone_gives_twice_its_height():
    samples, ones = summer_samples(np.array([0.05]), 0, prbs7(254), 0.0)
    assert eye_height(samples, ones) == pytest.approx(0.10)


def test_postcursor_closes_the_eye_and_the_tap_opens_it():
    cursors = np.array([0.01, 0.06, 0.02, -0.005])
    bits = prbs7(254)
    samples, ones = summer_samples(cursors, 1, bits, 0.0)
    assert eye_height(samples, ones) == pytest.approx(2 * (0.06 - 0.01 - 0.02 - 0.005))
    samples, ones = summer_samples(cursors, 1, bits, 0.02)
    assert eye_height(samples, ones) == pytest.approx(2 * (0.06 - 0.01 - 0.005))


def test_tap_of_the_wrong_sign_doubles_the_postcursor():
    cursors = np.array([0.06, 0.02])
    samples, ones = summer_samples(cursors, 0, prbs7(254), -0.02)
    assert eye_height(samples, ones) == pytest.approx(2 * (0.06 - 0.04))


def test_precursor_and_postcursor_are_not_swapped():
    bits = prbs7(254)
    early = summer_samples(np.array([0.03, 0.06]), 1, bits, 0.0)[0]
    late = summer_samples(np.array([0.06, 0.03]), 0, bits, 0.0)[0]
    symbols = 2.0 * bits.astype(float) - 1.0
    assert early[0] == pytest.approx(0.06 * symbols[1] + 0.03 * symbols[2])
    assert late[0] == pytest.approx(0.06 * symbols[1] + 0.03 * symbols[0])


def test_window_takes_only_its_own_bits():
    # PRBS7 then alternating bits: the alternating part alone has the wide eye
    cursors = np.array([0.06, 0.02, 0.03])
    bits = np.concatenate([prbs7(200), np.tile([1, 0], 100)]).astype(np.uint8)
    samples, ones = summer_samples(cursors, 0, bits, 0.0)
    assert eye_height(samples, ones) == pytest.approx(2 * (0.06 - 0.02 - 0.03))
    samples, ones = summer_samples(cursors, 0, bits, 0.0, 210, 389)
    assert len(samples) == 180
    assert eye_height(samples, ones) == pytest.approx(2 * (0.06 - 0.02 + 0.03))
    symbols = 2.0 * bits - 1.0
    assert samples[0] == pytest.approx(0.06 * symbols[210] + 0.02 * symbols[209] + 0.03 * symbols[208])


def test_window_before_the_whole_history_counts_earlier_bits_as_none():
    cursors = np.array([0.01, 0.06, 0.02, 0.01])
    bits = prbs7(400)
    symbols = 2.0 * bits - 1.0
    samples, _ = summer_samples(cursors, 1, bits, 0.005, 1, 40)
    assert samples[0] == pytest.approx(0.01 * symbols[2] + 0.06 * symbols[1] + 0.02 * symbols[0] - 0.005 * symbols[0])
    assert samples[2] == pytest.approx(0.01 * symbols[4] + 0.06 * symbols[3] + 0.02 * symbols[2] + 0.01 * symbols[1]
                                       - 0.005 * symbols[2])


@pytest.mark.parametrize("first, last", [(0, 100), (100, 399), (120, 110), (100, None), (100, 110)])
def test_window_outside_the_bits_fails(first, last):
    bits = prbs7(400)
    with pytest.raises(InputError):
        summer_samples(np.array([0.01, 0.06, 0.02, 0.01]), 1, bits, 0.0, first, last)


def test_too_few_bits_fail():
    with pytest.raises(InputError):
        summer_samples(np.ones(20) * 0.01, 10, prbs7(30), 0.0)


# CLOCK PHASE

def test_phase_follows_the_sample_and_the_clock_path():
    base = clock_phase(100.0, 30.0, 0.0)
    assert clock_phase(110.0, 30.0, 0.0) == pytest.approx(base + 10.0)
    assert clock_phase(100.0, 40.0, 0.0) == pytest.approx(base - 10.0)
    assert clock_phase(100.0, 30.0, 5.0) == pytest.approx(base - 5.0)


def test_phase_stays_within_half_a_ui_of_the_first_lane():
    for sample in np.linspace(0.0, 400.0, 41):
        phase = clock_phase(sample, 37.0, 2.0)
        assert -16.25 <= phase <= 46.25
        # the crossing lands on the sample less the clock path, modulo one UI
        crossing = phase + 31.25 + 7.5 + 37.0 + 2.0
        assert (crossing - sample) % 62.5 == pytest.approx(0.0, abs=1e-9) or \
            (crossing - sample) % 62.5 == pytest.approx(62.5, abs=1e-9)


# AGREEMENT

def test_error_is_in_percent_of_the_transistors_either_way():
    assert error_pct(120.0, 100.0) == pytest.approx(20.0)
    assert error_pct(80.0, 100.0) == pytest.approx(20.0)
    assert error_pct(100.0, 80.0) == pytest.approx(25.0)


def test_closed_transistor_eye_fails():
    with pytest.raises(InputError):
        error_pct(50.0, 0.0)


# INPUT FILES

def test_codes_are_read(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(CODES)
    codes = read_codes(path)
    assert codes["trim_do"] == -2 and codes["dlev_code"] == 63


@pytest.mark.parametrize("text", [CODES.replace("h1_code 4\n", ""), CODES.replace("att 0", "att zero"), CODES + "vga 1 2\n"])
def test_garbled_or_short_codes_fail(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(InputError):
        read_codes(path)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(InputError):
        read_codes(tmp_path / "none.txt")


def test_sent_bits_must_be_in_order(tmp_path):
    path = tmp_path / "sent.txt"
    path.write_text("# index bit\n0 1\n1 0\n2 1\n")
    assert list(read_bits(path)) == [1, 0, 1]
    path.write_text("# index bit\n0 1\n2 0\n")
    with pytest.raises(InputError):
        read_bits(path)
    path.write_text("# index bit\n0 1\n1 2\n")
    with pytest.raises(InputError):
        read_bits(path)


# COMMAND LINE

def run(*args):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = main([str(arg) for arg in args])
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err.getvalue()


@pytest.mark.parametrize("code", [10, 48])
def test_threshold_is_the_models_target_in_mv(code):
    status, figures, _ = run("threshold", "--char", CASE, "--code", code)
    assert status == 0
    expected = Link(load(CASE)).agc_target_v(code) * 1e3
    assert expected > 1.0
    assert figures["dlev_threshold_mv"] == pytest.approx(expected, abs=1e-3)


def test_threshold_of_code_zero_is_zero():
    assert run("threshold", "--char", CASE, "--code", 0)[1]["dlev_threshold_mv"] == pytest.approx(0.0)


def test_threshold_needs_a_code_and_a_characterisation(tmp_path):
    assert run("threshold", "--char", CASE)[0] == 1
    assert run("threshold", "--char", tmp_path / "none", "--code", 10)[0] == 1


def test_phase_prints_the_aperture(tmp_path):
    codes = tmp_path / "codes.txt"
    codes.write_text(CODES)
    status, figures, _ = run("phase", "--char", CASE, "--channel", "long", "--swing", 800, "--codes", codes)
    assert status == 0
    assert figures["latch_aperture_ps"] == pytest.approx(load(CASE).delays["latch_aperture_ps"], abs=1e-3)


def test_agree_needs_the_transistors_window(tmp_path):
    codes = tmp_path / "codes.txt"
    codes.write_text(CODES)
    sent = tmp_path / "sent.txt"
    sent.write_text("# index bit\n" + "".join(f"{index} {bit}\n" for index, bit in enumerate(prbs7(600))))
    common = ("agree", "--char", CASE, "--channel", "long", "--swing", 800, "--codes", codes, "--sent", sent,
              "--eye-height-mv", 100)
    status, _, error = run(*common)
    assert status == 1 and "--first-bit" in error
    status, figures, error = run(*common, "--first-bit", 300, "--last-bit", 553)
    assert status == 0, error
    assert figures["model_eye_bits"] == 254
