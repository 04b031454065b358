import numpy as np
from scipy.special import ndtr, ndtri

from . import InputError


def q_function(x):
    return ndtr(-np.asarray(x, dtype=float))


def q_inverse(probability):
    return float(-ndtri(probability))


def crossing(level, probability, target):
    """Where a rising probability first reaches target, interpolated in log between points."""
    above = np.nonzero(probability >= target)[0]
    if above.size == 0:
        return float(level[-1])
    i = above[0]
    if i == 0 or probability[i - 1] <= 0:
        return float(level[i])
    low, high = np.log(probability[i - 1]), np.log(probability[i])
    return float(level[i - 1] + (np.log(target) - low) / (high - low) * (level[i] - level[i - 1]))


def width_at(phase, ber, target=1e-12, start=None):
    """Width of the open span around start (default: the lowest BER) where ber <= target."""
    phase = np.asarray(phase, dtype=float)
    ber = np.asarray(ber, dtype=float)
    if phase.shape != ber.shape or phase.size < 2 or np.any(np.diff(phase) <= 0):
        raise InputError("a bathtub needs rising phases with one BER each")
    start = int(np.argmin(ber)) if start is None else start
    if ber[start] > target:
        return 0.0
    right = start
    while right + 1 < ber.size and ber[right + 1] <= target:
        right += 1
    left = start
    while left > 0 and ber[left - 1] <= target:
        left -= 1
    right_edge = phase[right] if right + 1 == ber.size else crossing(phase[right:], ber[right:], target)
    left_edge = phase[left] if left == 0 else -crossing(-phase[left::-1], ber[left::-1], target)
    return float(right_edge - left_edge)


def bathtub(eye):
    """Phase (UI from the eye centre) and BER of a statistical eye."""
    return (eye.phase_s - eye.centre_s) / eye.ui, eye.bathtub


def dual_dirac(phase_ui, rj_ui, dj_ui=0.0, density=1.0):
    """BER of an eye whose crossings sit at 0 and 1 UI, with Gaussian and dual-Dirac jitter.

    density is the share of bits with a transition at an edge (0.5 for random data).
    """
    phase_ui = np.asarray(phase_ui, dtype=float)
    if rj_ui <= 0:
        raise InputError("the random jitter must be above zero")
    total = np.zeros_like(phase_ui)
    for distance in (phase_ui, 1.0 - phase_ui):
        for shift in (-dj_ui / 2, dj_ui / 2):
            total += 0.5 * q_function((distance + shift) / rj_ui)
    return density * total
