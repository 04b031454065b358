import numpy as np
import pytest

from model import InputError
from model.lane import clock_phase, error_pct, eye_height, read_bits, read_codes, summer_samples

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
