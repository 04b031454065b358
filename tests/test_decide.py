import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.prbs import prbs7  # noqa: E402
from model.decide import (  # noqa: E402
    RESET, Codes, DecideError, Latches, PatternSource, Prbs7Source, first_postcursor, h1_code_for,
)


class FakeLink:
    """Cursors and tables in volts at the summer output, with a call count per code set."""

    def __init__(self, cursors=(0.0, 0.1, 0.03), main=1, gain=1.0):
        self.values = np.array(cursors, dtype=float)
        self.main = main
        self.gain = gain
        self.calls = {}

    def cursors(self, vga, att, ctle, phase_ps=None):
        self.calls[(vga, att, ctle)] = self.calls.get((vga, att, ctle), 0) + 1
        return self.values.copy(), self.main, 0.0

    def h1_v(self, code):
        return 1e-3 * code

    def dlev_v(self, code):
        return 2e-3 * code

    def trim_v(self, latch, code):
        # positive codes lower the threshold, 1 mV a step at the summer input
        return -1e-3 * code * self.gain + (0.5e-3 if latch == "error" else 0.0)

    def summer_gain(self):
        return self.gain


def quiet(link, source, **options):
    return Latches(link, source=source, noise_mv=0.0, **options)


# KNOWN ANSWERS

def test_bits_follow_the_source_with_the_tap_cancelling_the_postcursor():
    link = FakeLink()
    latches = quiet(link, Prbs7Source())
    codes = Codes(h1_code=30)
    decided = np.concatenate([latches.cycle(codes)[0] for _ in range(4)])
    assert np.array_equal(decided, prbs7(256))


def test_error_latch_sees_the_tap_on_a_run():
    # all ones: y = 0.1 + 0.03 - h1 = 0.12 V at h1 code 10, against dlev thresholds 118 and 122 mV
    link = FakeLink()
    latches = quiet(link, PatternSource([1]))
    assert latches.cycle(Codes(h1_code=10, dlev_code=59))[1:] == (1, 1)
    assert latches.cycle(Codes(h1_code=10, dlev_code=61))[1:] == (0, 0)


def test_error_trim_shifts_the_dlev_threshold():
    # trim +3 lowers the error threshold from 122 to 119 mV, below y = 120 mV
    link = FakeLink()
    latches = quiet(link, PatternSource([1]))
    codes = Codes(h1_code=10, dlev_code=61, trim_ee=3)
    assert latches.cycle(codes)[1:] == (1, 0)


def test_error_bits_come_from_slots_6_and_7():
    # no postcursor and dlev 10 (20 mV), so each error bit is the data bit at its slot
    link = FakeLink(cursors=(0.0, 0.1, 0.0))
    word = np.zeros(64, dtype=np.uint8)
    word[[3, 6]] = 1
    assert quiet(link, PatternSource(word)).cycle(Codes(dlev_code=10))[1:] == (1, 0)
    word = np.zeros(64, dtype=np.uint8)
    word[[2, 7]] = 1
    assert quiet(link, PatternSource(word)).cycle(Codes(dlev_code=10))[1:] == (0, 1)


def test_error_slots_taken_as_given():
    link = FakeLink(cursors=(0.0, 0.1, 0.0))
    word = np.zeros(64, dtype=np.uint8)
    word[[3, 6]] = 1
    assert quiet(link, PatternSource(word), error_slots=(2, 3)).cycle(Codes(dlev_code=10))[1:] == (0, 1)


@pytest.mark.parametrize("slots", [(7, 6), (6, 6), (6, 65), (-2, 7), (6,)])
def test_error_slots_must_be_an_even_and_an_odd_slot(slots):
    with pytest.raises(DecideError):
        Latches(FakeLink(), error_slots=slots)


def test_precursor_comes_from_the_next_bit():
    # y(n) = 0.1 a(n) + 0.02 a(n+1)
    link = FakeLink(cursors=(0.02, 0.1, 0.0), main=1)
    latches = quiet(link, PatternSource([1, 0, 0, 0]))
    linear = latches.linear(Codes())
    assert linear[:4] == pytest.approx([0.08, -0.12, -0.12, -0.08])


def test_offset_is_scaled_by_the_summer_gain():
    # 5 mV at the summer input is 10 mV at the output, trimmed to +2 mV by code 4 and -2 mV by 6
    link = FakeLink(gain=2.0)
    offsets = {"de": 5.0, "do": 0.0, "ee": 0.0, "eo": 0.0}
    bits, _, _ = quiet(link, Prbs7Source(), offsets_mv=offsets).cycle(Codes(mute=1, trim_de=4))
    assert not bits[0::2].any()
    bits, _, _ = quiet(link, Prbs7Source(), offsets_mv=offsets).cycle(Codes(mute=1, trim_de=6))
    assert bits[0::2].all()


def test_mute_leaves_trims_and_offsets():
    link = FakeLink()
    latches = quiet(link, Prbs7Source())
    bits, _, _ = latches.cycle(Codes(mute=1, trim_de=1, trim_do=-1))
    assert bits[0::2].all() and not bits[1::2].any()
    assert link.calls == {}


def test_noise_density_at_one_sigma():
    # noise 2 mV at the summer input times gain 1.5 is 3 mV; a 3 mV threshold gives 15.9% ones
    link = FakeLink(gain=1.5)
    latches = Latches(link, source=PatternSource([0]), noise_mv=2.0, seed=7)
    codes = Codes(mute=1, trim_de=-2)
    ones = np.concatenate([latches.cycle(codes)[0][0::2] for _ in range(400)])
    assert ones.mean() == pytest.approx(0.1587, abs=0.01)


def test_fixed_seed_repeats():
    first = Latches(FakeLink(), seed=3).cycle(Codes(mute=1))[0]
    second = Latches(FakeLink(), seed=3).cycle(Codes(mute=1))[0]
    assert np.array_equal(first, second)


def test_cursors_cached_per_code_set():
    link = FakeLink()
    latches = quiet(link, Prbs7Source())
    for vga in (10, 11, 10, 11, 10):
        latches.cycle(Codes(vga_code=vga, ctle_code=3))
    assert link.calls == {(10, 0, 3): 1, (11, 0, 3): 1}


def test_codes_start_at_the_register_defaults():
    codes = Codes()
    assert (codes.vga_code, codes.att, codes.ctle_code) == (RESET["VGA_START"], RESET["ATT_START"], RESET["CTLE_MIDDLE"])
    assert codes.ctle_code == 4


def test_sent_bits_run_across_cycles():
    latches = quiet(FakeLink(), Prbs7Source())
    for _ in range(3):
        latches.cycle(Codes())
    assert np.array_equal(latches.sent_bits(100, 50), prbs7(50, phase=100))


def test_h1_conversion_and_first_postcursor():
    link = FakeLink()
    assert h1_code_for(link, 0.0124) == 12
    assert h1_code_for(link, 0.0126) == 13
    assert first_postcursor(link, Codes()) == pytest.approx((0.03, 0.1))


# BAD INPUT

def test_garbled_cursors_fail():
    link = FakeLink(cursors=(0.0, float("nan"), 0.03))
    with pytest.raises(DecideError):
        quiet(link, Prbs7Source()).cycle(Codes())


def test_main_index_outside_cursors_fails():
    with pytest.raises(DecideError):
        quiet(FakeLink(main=5), Prbs7Source()).cycle(Codes())


def test_missing_summer_gain_fails():
    link = FakeLink()
    link.summer_gain = None
    with pytest.raises(DecideError):
        Latches(link)


def test_offsets_must_name_every_latch():
    with pytest.raises(DecideError):
        Latches(FakeLink(), offsets_mv={"de": 1.0})


def test_pattern_of_non_bits_fails():
    with pytest.raises(DecideError):
        PatternSource([0, 2])
