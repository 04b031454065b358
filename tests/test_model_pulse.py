import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import InputError, OutOfRange  # noqa: E402
from model.defaults import read as read_defaults  # noqa: E402
from model.channel import channel_network, ideal_network, loss_db  # noqa: E402
from model.characterisation import load  # noqa: E402
from model.frontend import EDGE, UI  # noqa: E402
from model.pulse import PRECURSORS, Link  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_synthetic"
spec = importlib.util.spec_from_file_location("generate", CASE / "generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)

TAU = 1 / (2 * np.pi * 2e9)
SUMMER_GAIN = 1.2


def thru(freq):
    return ideal_network(freq, np.tile(np.eye(2), (freq.size, 1, 1)).astype(complex))


def rc_case(folder):
    pole = lambda freq, *codes: 1 / (1 + 2j * np.pi * freq * TAU)  # noqa: E731
    return load(generate.write_case(
        folder, vga=pole, ctle=lambda freq, code: np.ones(freq.size, dtype=complex),
        summer=lambda freq: np.full(freq.size, SUMMER_GAIN, dtype=complex),
        zin=lambda freq: np.full(freq.size, 100.0, dtype=complex)))


def ramp_response(t):
    t = np.asarray(t)
    return np.where(t > 0, t - TAU * (1 - np.exp(-np.clip(t, 0, None) / TAU)), 0.0)


def rc_pulse(t, level):
    """One-pole response to the trapezoid whose linear edges are centred on 0 and UI."""
    half = EDGE / 2
    return level / EDGE * (ramp_response(t + half) - ramp_response(t - half)
                           - ramp_response(t - UI + half) + ramp_response(t - UI - half))


@pytest.fixture(scope="module")
def rc_link(tmp_path_factory):
    char = rc_case(tmp_path_factory.mktemp("rc"))
    return Link(char, swing_mvppd=800, network=thru(char.freq))


def test_rc_pulse_matches_closed_form(rc_link):
    pulse = rc_link.pulse(10, 0, 2)
    # 800 mVppd is +-0.8 V open circuit, halved by the matched 100 ohm input
    expected = rc_pulse(pulse.time_s, 0.4)
    peak = expected.max()
    assert np.max(np.abs(pulse.summer_in_v - expected)) < 0.005 * peak
    assert np.allclose(pulse.summer_out_v, SUMMER_GAIN * pulse.summer_in_v, atol=1e-6)
    # a half-edge shift or a factor of two would show far above the tolerance
    assert np.max(np.abs(pulse.summer_in_v - rc_pulse(pulse.time_s - EDGE / 2, 0.4))) > 0.03 * peak
    assert np.max(np.abs(pulse.summer_in_v - rc_pulse(pulse.time_s, 0.8))) > 0.5 * peak


def test_cursors_of_rc_pulse(rc_link):
    values, main, phase_ps = rc_link.cursors(10, 0, 2)
    assert main == PRECURSORS
    pulse = rc_link.pulse(10, 0, 2)
    peak_ps = 1e12 * pulse.time_s[np.argmax(pulse.summer_out_v)]
    assert abs(phase_ps - peak_ps) < 0.25 * UI * 1e12
    expected = SUMMER_GAIN * rc_pulse(phase_ps * 1e-12 + (np.arange(values.size) - main) * UI, 0.4)
    assert np.allclose(values, expected, atol=0.005 * values[main])
    # a one-pole pulse has no precursor and falls by exp(-UI/tau) each bit
    assert values[main + 2] / values[main + 1] == pytest.approx(np.exp(-UI / TAU), rel=0.02)
    fixed, _, at = rc_link.cursors(10, 0, 2, phase_ps=phase_ps + 5)
    assert at == pytest.approx(phase_ps + 5)
    assert fixed[main] < values[main]


def test_deterministic_eye_by_hand(rc_link):
    values, main, _ = rc_link.cursors(10, 0, 2)
    bits = [0, 0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    symbols = 2 * np.array(bits) - 1
    padded = np.concatenate([np.full(values.size, symbols[0]), symbols, np.full(main, symbols[-1])])
    tap = rc_link.h1_v(6)
    samples = []
    for n in range(len(bits)):
        at = values.size + n
        linear = sum(values[k] * padded[at + main - k] for k in range(values.size))
        samples.append(linear - tap * symbols[n - 1 if n else 0])
    samples = np.array(samples)
    bits = np.array(bits, dtype=np.uint8)
    eye = rc_link.deterministic_eye(bits, 10, 0, 2, 6)
    assert eye["errors"] == 0
    assert np.allclose(eye["samples_v"], samples)
    assert eye["height_v"] == pytest.approx(samples[bits == 1].min() - samples[bits == 0].max())


def test_tables_and_target(rc_link):
    assert rc_link.h1_v(31) == pytest.approx(0.093)
    # the clocked table, 1 + 1.2 code mV
    assert rc_link.dlev_v(60) == pytest.approx(0.073)
    assert rc_link.agc_target_v(60) == pytest.approx(0.072)
    assert rc_link.trim_v("data", 10) == pytest.approx(-0.0095)
    assert rc_link.h1_code_for(0.0305) == 10
    assert rc_link.summer_gain() == pytest.approx(SUMMER_GAIN)
    with pytest.raises(InputError):
        rc_link.trim_v("clock", 0)
    with pytest.raises(InputError):
        rc_link.h1_v(40)


def test_codes_out_of_range_fail(rc_link):
    with pytest.raises(InputError):
        rc_link.pulse(64, 0, 0)
    with pytest.raises(InputError):
        rc_link.pulse(0, 2, 0)


def test_inverted_summer_fails(tmp_path):
    char = load(generate.write_case(tmp_path, summer=lambda freq: -generate.summer_response(freq)))
    with pytest.raises(InputError, match="summer"):
        Link(char, network=thru(char.freq)).pulse(32, 0, 3)


def test_channel_networks_keep_their_loss():
    freq = np.arange(1, 401) * 100e6
    assert loss_db(channel_network("long", freq), 8e9) == pytest.approx(16.0, abs=0.05)
    assert loss_db(channel_network("short", freq), 8e9) == pytest.approx(4.0, abs=0.05)
    with pytest.raises(InputError):
        channel_network("medium", freq)


# AGC BY RX_CTRL'S RULES
# A link whose main cursor is 1 mV a VGA code above 10 mV at att 0, and a third of that at att 1.
RULES = read_defaults(ROOT / "tests" / "cases" / "rx_ctrl_pkg" / "defaults.sv")


def ruled_link(target_mv, rules=RULES, gain=lambda vga, att: (10.0 + vga) / (3.0 if att else 1.0)):
    link = Link.__new__(Link)
    link.defaults = rules
    link.main_v = lambda vga, att, ctle: 1e-3 * gain(vga, att)
    link.agc_target_v = lambda code: 1e-3 * target_mv
    return link


def test_agc_settles_above_the_floor_at_att_0():
    # VGA_START 30 at ATT_START 1 (10 mV): up to 63, then att 0 at 17 (27 mV), down to 25
    assert ruled_link(35.2).agc_codes(3, 40) == (25, 0)
    assert ruled_link(34.8).agc_codes(3, 40) == (25, 0)
    assert ruled_link(35.6).agc_codes(3, 40) == (26, 0)


def test_agc_goes_to_att_1_below_the_floor():
    # from att 0 code 32, att 0 would need code 6, under ATT_FLOOR 11: att 1 from 52 down to 38
    rules = dict(RULES, ATT_START=0, VGA_START=32)
    assert ruled_link(16.0, rules).agc_codes(3, 40) == (38, 1)
    assert ruled_link(16.0, dict(rules, ATT_FLOOR=5)).agc_codes(3, 40) == (6, 0)


def test_agc_starts_where_rx_ctrl_does():
    # Between the jump codes the start decides the att: from att 0 the loop stays there.
    rules = dict(RULES, ATT_START=0, VGA_START=32)
    assert ruled_link(23.0, rules).agc_codes(3, 40) == (13, 0)
    assert ruled_link(23.0).agc_codes(3, 40) == (59, 1)


def test_agc_railed_is_reported():
    with pytest.raises(OutOfRange, match="rails high"):
        ruled_link(80.0).agc_codes(3, 40)
    with pytest.raises(OutOfRange, match="rails low"):
        ruled_link(3.0).agc_codes(3, 40)
    with pytest.raises(OutOfRange, match="not above zero"):
        ruled_link(-1.0).agc_codes(3, 40)


def test_agc_on_the_synthetic_case_lands_on_the_target():
    link = Link(load(CASE), "short", 800, defaults=RULES)
    vga, att = link.agc_codes(3, 60)
    values, main, _ = link.cursors(vga, att, 3)
    neighbours = [link.cursors(code, att, 3)[0][main] for code in (max(vga - 1, 0), min(vga + 1, 63))]
    miss = abs(values[main] - link.agc_target_v(60))
    assert all(miss <= abs(value - link.agc_target_v(60)) for value in neighbours)
    assert miss < 0.03 * link.agc_target_v(60)
    assert att == 1 or vga >= RULES["ATT_FLOOR"]


def test_swing_beyond_the_characterisation_is_reported():
    char = load(CASE)
    with pytest.raises(OutOfRange, match="1200 mVppd"):
        Link(char, "short", 1200, defaults=RULES)
    with pytest.raises(OutOfRange, match="150 mVppd"):
        Link(char, "short", 150, defaults=RULES)


def test_search_marks_railed_ctle_codes():
    # the long channel at 200 mVppd reaches 76 mV (dlev 63) at CTLE codes 0 and 1 only
    link = Link(load(CASE), "long", 200, defaults=RULES)
    rows = link.code_search(63)
    assert [row["ctle"] for row in rows if "beyond" not in row] == [0, 1]
    assert all("rails high" in row["beyond"] and "width_ui" not in row for row in rows[2:])
    assert link.best_row(63)["ctle"] in (0, 1)
    # the short channel at 1000 mVppd is above a 20 mV target (dlev 16) at the lowest gain
    with pytest.raises(OutOfRange, match="every CTLE code.*rails low"):
        Link(load(CASE), "short", 1000, defaults=RULES).best_row(16)


def test_pulse_is_quick():
    import time

    link = Link(load(CASE), "short", 800)
    start = time.process_time()
    for code in range(20):
        link.cursors(code, 0, 5)
    assert (time.process_time() - start) / 20 < 0.05
