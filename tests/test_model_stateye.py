import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import InputError  # noqa: E402
from model.bathtub import bathtub, dual_dirac, q_inverse, width_at  # noqa: E402
from model.frontend import UI  # noqa: E402
from model.stateye import analyse, statistical_eye  # noqa: E402

STEP = UI / 256
TIME = np.arange(-16 * UI, 48 * UI, STEP)
CENTRE = 2 * UI
Q12 = 7.034  # Q(7.034) = 1e-12


def triangle(height, centre, half_base):
    return height * np.clip(1 - np.abs(TIME - centre) / half_base, 0, None)


def square(height, centre):
    return np.where(np.abs(TIME - centre) < UI / 2, height, 0.0)


def test_q_of_1e12():
    assert q_inverse(1e-12) == pytest.approx(Q12, abs=1e-3)


def test_one_cursor_without_noise():
    pulse = triangle(0.1, CENTRE, UI / 2)
    height, width = statistical_eye(TIME, pulse, noise_mv=0, rj_ps=0, dj_ps=0)
    assert height == pytest.approx(200.0, rel=0.005)
    assert width == pytest.approx(1.0, abs=0.01)


def test_one_cursor_with_noise():
    # a one above threshold needs 7.034 sigma; the triangle gives that up to |t| = (1 - 7.034 s / h) UI / 2
    sigma_mv, h0_mv = 5.0, 100.0
    pulse = triangle(h0_mv * 1e-3, CENTRE, UI / 2)
    height, width = statistical_eye(TIME, pulse, noise_mv=sigma_mv, rj_ps=0, dj_ps=0)
    assert height == pytest.approx(2 * (h0_mv - Q12 * sigma_mv), abs=0.5)
    assert width == pytest.approx(1 - Q12 * sigma_mv / h0_mv, abs=0.01)


def test_first_postcursor_with_and_without_tap():
    h0, h1 = 0.1, 0.03
    pulse = triangle(h0, CENTRE, UI / 2) + triangle(h1, CENTRE + UI, UI / 2)
    options = dict(noise_mv=0, rj_ps=0, dj_ps=0, phase_ps=CENTRE * 1e12)
    assert statistical_eye(TIME, pulse, h1_v=0, **options)[0] == pytest.approx(2e3 * (h0 - h1), rel=0.01)
    assert statistical_eye(TIME, pulse, h1_v=h1, **options)[0] == pytest.approx(2e3 * h0, rel=0.01)
    assert statistical_eye(TIME, pulse, h1_v=h1 / 2, **options)[0] == pytest.approx(2e3 * (h0 - h1 / 2), rel=0.01)
    # a tap of the wrong sign doubles the first postcursor
    assert statistical_eye(TIME, pulse, h1_v=-h1, **options)[0] == pytest.approx(2e3 * (h0 - 2 * h1), rel=0.01)


def test_isi_at_1e12_is_bounded_by_the_worst_case():
    h0 = 0.1
    post = [0.02, -0.01, 0.005]
    pulse = triangle(h0, CENTRE, UI / 2)
    for k, value in enumerate(post, start=2):
        pulse = pulse + triangle(value, CENTRE + k * UI, UI / 2)
    height, _ = statistical_eye(TIME, pulse, noise_mv=0, rj_ps=0, dj_ps=0, phase_ps=CENTRE * 1e12)
    assert height == pytest.approx(2e3 * (h0 - sum(abs(v) for v in post)), rel=0.01)


def test_gaussian_jitter_bathtub_width():
    phase = np.linspace(0, 1, 4001)
    rj_ui = 0.01
    width = width_at(phase, dual_dirac(phase, rj_ui), 1e-12)
    assert width == pytest.approx(1 - 2 * Q12 * rj_ui, abs=1e-3)
    # each Dirac carries half the edges
    dj_ui = 0.05
    width = width_at(phase, dual_dirac(phase, rj_ui, dj_ui), 1e-12)
    assert width == pytest.approx(1 - 2 * q_inverse(2e-12) * rj_ui - dj_ui, abs=1e-3)


def test_jitter_in_the_statistical_eye():
    # random data has an edge at half of the bit boundaries, so each side is 0.5 Q(d / sigma)
    rj_ps, dj_ps = 0.5, 4.0
    pulse = square(0.1, CENTRE)
    eye = analyse(TIME, pulse, noise_mv=0, rj_ps=rj_ps, dj_ps=0, phase_ps=CENTRE * 1e12)
    expected = 1 - 2 * q_inverse(2e-12) * rj_ps * 1e-12 / UI
    assert eye.width_ui == pytest.approx(expected, abs=0.01)
    eye = analyse(TIME, pulse, noise_mv=0, rj_ps=rj_ps, dj_ps=dj_ps, phase_ps=CENTRE * 1e12)
    assert eye.width_ui == pytest.approx(expected - dj_ps * 1e-12 / UI, abs=0.01)
    phase_ui, ber = bathtub(eye)
    assert ber[np.argmin(np.abs(phase_ui))] <= 1e-12
    assert ber.max() == pytest.approx(0.5 * 0.5, abs=0.05)


def test_closed_eye_reports_zero():
    pulse = triangle(0.01, CENTRE, UI / 2) + triangle(0.02, CENTRE + 2 * UI, UI / 2)
    assert statistical_eye(TIME, pulse, noise_mv=0, rj_ps=0, dj_ps=0, phase_ps=CENTRE * 1e12) == (0.0, 0.0)


def test_bad_inputs_fail():
    pulse = triangle(0.1, CENTRE, UI / 2)
    with pytest.raises(InputError):
        statistical_eye(TIME[:-1], pulse)
    with pytest.raises(InputError):
        statistical_eye(TIME, pulse, noise_mv=-1)
    with pytest.raises(InputError):
        statistical_eye(TIME, np.where(TIME > 0, np.nan, pulse))
    with pytest.raises(InputError):
        width_at(np.array([0.0, 0.0, 1.0]), np.zeros(3))


def test_latch_share_of_height_and_width():
    # a triangle of 100 mV without noise: the latch's 10 mV comes off either side, and the
    # width is where the triangle stays above 10 mV, 0.9 UI
    pulse = triangle(0.1, CENTRE, UI / 2)
    options = dict(noise_mv=0, rj_ps=0, dj_ps=0)
    bare = analyse(TIME, pulse, **options)
    latched = analyse(TIME, pulse, latch_mv=10.0, **options)
    assert bare.height_mv - latched.height_mv == pytest.approx(20.0, abs=0.1)
    assert latched.width_ui == pytest.approx(0.9, abs=0.01)
    assert bare.width_ui == pytest.approx(1.0, abs=0.01)


def test_latch_share_must_not_be_negative():
    with pytest.raises(InputError, match="latch"):
        analyse(TIME, triangle(0.1, CENTRE, UI / 2), latch_mv=-1.0)
