from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

from . import InputError
from .bathtub import crossing, width_at
from .frontend import UI
from .pulse import PRECURSORS, centre_phase, postcursor_reach, sample

STEPS_PER_UI = 128
BINS = 4097  # odd, so 0 V is a bin centre; 2049 reads about 2% low on the long channel
GAUSS_REACH = 9.0  # sigma, well past the 7 sigma of 1e-12


@dataclass
class StatEye:
    phase_s: np.ndarray  # absolute sampling instants
    centre_s: float
    voltage_v: np.ndarray
    pmf_one: np.ndarray  # [phase, voltage] distribution of a one at the summer output
    ber: float
    height_mv: float
    width_ui: float
    ui: float = UI

    @property
    def bathtub(self):
        """Probability that a one falls below a 0 V threshold, at each phase."""
        zero = self.voltage_v.size // 2
        return self.pmf_one[:, :zero].sum(axis=1) + 0.5 * self.pmf_one[:, zero]

    def ber_map(self):
        """BER against threshold and phase, with equally likely ones and zeros."""
        below = np.cumsum(self.pmf_one, axis=1) - 0.5 * self.pmf_one
        return 0.5 * (below + below[:, ::-1])


# DISTRIBUTIONS
def gaussian_kernel(sigma_steps):
    """Bin-integrated normal distribution on a unit grid."""
    if sigma_steps < 1e-3:
        return np.ones(1)
    reach = int(np.ceil(GAUSS_REACH * sigma_steps))
    edges = (np.arange(-reach, reach + 2) - 0.5) / sigma_steps
    kernel = np.diff(ndtr(edges))
    return kernel / kernel.sum()


def dual_dirac_kernel(dj_steps):
    """Two equal deltas dj_steps apart, each split between its neighbouring grid points."""
    half = dj_steps / 2
    reach = int(np.ceil(half)) + 1
    kernel = np.zeros(2 * reach + 1)
    for position in (-half, half):
        low = int(np.floor(position))
        frac = position - low
        kernel[reach + low] += 0.5 * (1 - frac)
        kernel[reach + low + 1] += 0.5 * frac
    return kernel


def two_point(pmf, shift_bins):
    """Distribution of x + h a for a = -1 or +1 equally likely, h in bins."""
    out = np.zeros_like(pmf)
    for shift in (shift_bins, -shift_bins):
        low = int(np.floor(shift))
        frac = shift - low
        for offset, weight in ((low, 1 - frac), (low + 1, frac)):
            if weight == 0:
                continue
            if offset >= 0:
                out[offset:] += 0.5 * weight * pmf[: pmf.size - offset]
            else:
                out[:offset] += 0.5 * weight * pmf[-offset:]
    return out


# EYE
def analyse(time_s, pulse_v, h1_v=0.0, noise_mv=2.0, rj_ps=0.5, dj_ps=0.0, ber=1e-12, phase_ps=None,
            span_ui=1.0, steps_per_ui=STEPS_PER_UI, bins=BINS, ui=UI, latch_mv=0.0):
    """Statistical eye at the summer output.

    latch_mv is what the latch needs on either side of zero, its sensitivity plus its residual
    offset, so the height is taken 2 latch_mv smaller and the width is read at latch_mv.
    """
    time_s = np.asarray(time_s, dtype=float)
    pulse_v = np.asarray(pulse_v, dtype=float)
    if time_s.shape != pulse_v.shape or time_s.size < 4 or not np.all(np.isfinite(pulse_v)):
        raise InputError("the pulse needs matching, finite time and voltage samples")
    if min(noise_mv, rj_ps, dj_ps, latch_mv) < 0 or not 0 < ber < 0.5:
        raise InputError("noise, jitter and the latch's share must not be negative, and the BER lies between 0 and 0.5")
    centre = centre_phase(time_s, pulse_v, ui=ui) if phase_ps is None else phase_ps * 1e-12
    step = ui / steps_per_ui

    # phases, with room for the jitter kernel either side
    jitter = np.convolve(gaussian_kernel(rj_ps * 1e-12 / step), dual_dirac_kernel(dj_ps * 1e-12 / step))
    reach = jitter.size // 2
    half = int(round(span_ui * steps_per_ui / 2))
    offsets = np.arange(-half - reach, half + reach + 1) * step

    # cursors at every phase, the first postcursor less the tap
    post = postcursor_reach(time_s, centre + offsets[-1], ui)
    if post < 2:
        raise InputError("the pulse ends too soon after its main cursor")
    index = np.arange(-PRECURSORS, post + 1)
    samples = sample(time_s, pulse_v, centre + offsets[:, None] + index[None, :] * ui)
    main = samples[:, PRECURSORS]
    isi = np.delete(samples, PRECURSORS, axis=1)
    isi[:, PRECURSORS] -= h1_v

    noise_v = noise_mv * 1e-3
    limit = 1.05 * (np.max(np.abs(main) + np.abs(isi).sum(axis=1)) + GAUSS_REACH * noise_v) + 1e-6
    voltage = np.linspace(-limit, limit, bins)
    width = voltage[1] - voltage[0]
    zero = bins // 2

    # ones at every phase: main cursor, two-point ISI, then noise with the smallest ISI lumped into it
    pmf = np.zeros((offsets.size, bins))
    for j in range(offsets.size):
        position = zero + main[j] / width
        low = int(np.floor(position))
        row = np.zeros(bins)
        row[low] = 1 - (position - low)
        row[low + 1] += position - low
        small = np.abs(isi[j]) < width / 4
        for value in isi[j][~small]:
            row = two_point(row, value / width)
        sigma = np.sqrt(noise_v ** 2 + np.sum(isi[j][small] ** 2))
        kernel = gaussian_kernel(sigma / width)
        if kernel.size > 1:
            row = np.convolve(row, kernel, mode="same") if kernel.size < bins else fft_smooth(row, kernel)
        pmf[j] = np.clip(row, 0, None)

    # sampling jitter mixes neighbouring phases
    kept = offsets.size - 2 * reach
    mixed = np.zeros((kept, bins))
    for k, weight in enumerate(jitter[::-1]):
        if weight > 0:
            mixed += weight * pmf[k: k + kept]
    mixed /= mixed.sum(axis=1, keepdims=True)
    phases = centre + offsets[reach: reach + kept]

    # height at the centre, width from the bathtub
    below = np.cumsum(mixed, axis=1)
    middle = half
    latch_v = latch_mv * 1e-3
    inner = crossing(voltage, below[middle], ber)
    height_mv = 2 * (inner - latch_v) * 1e3

    # ones below latch_v, the bins' upper edges as the grid
    position = (latch_v - voltage[0] - width / 2) / width
    low = int(np.floor(position))
    if not 0 <= low < bins - 1:
        raise InputError(f"the latch's {latch_mv:g} mV lies outside the eye's voltage grid")
    tub = below[:, low] + (position - low) * (below[:, low + 1] - below[:, low])
    width_ui = width_at(phases, tub, ber, start=middle) / ui
    return StatEye(phases, centre, voltage, mixed, ber, height_mv, width_ui, ui)


def fft_smooth(row, kernel):
    size = row.size + kernel.size - 1
    out = np.fft.irfft(np.fft.rfft(row, size) * np.fft.rfft(kernel, size), size)
    start = kernel.size // 2
    return out[start: start + row.size]


def statistical_eye(time_s, pulse_v, h1_v=0.0, noise_mv=2.0, rj_ps=0.5, dj_ps=0.0, ber=1e-12, phase_ps=None):
    """Eye height (mV) and width (UI) at ber; a closed eye gives zeros.

    noise_mv is rms at the pulse's own node, so noise at the summer input is scaled by the
    summer's gain first (Link.noise_out_mv).
    """
    eye = analyse(time_s, pulse_v, h1_v, noise_mv, rj_ps, dj_ps, ber, phase_ps)
    return max(0.0, eye.height_mv), max(0.0, eye.width_ui)
