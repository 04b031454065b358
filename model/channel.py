import importlib.util
from functools import lru_cache
from pathlib import Path

import numpy as np
import skrf

from . import InputError

RLGC_PATH = Path(__file__).resolve().parents[1] / "channel" / "rlgc.py"
Z0 = 50.0


@lru_cache(maxsize=1)
def ladders():
    if not RLGC_PATH.is_file():
        raise InputError(f"{RLGC_PATH}: missing")
    spec = importlib.util.spec_from_file_location("rlgc", RLGC_PATH)
    rlgc = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(rlgc)
    _, _, channels = rlgc.design()
    return rlgc, channels


def channel_network(name, freq):
    """One side of the channel as a 50 ohm 2-port at freq (Hz)."""
    rlgc, channels = ladders()
    if name not in channels:
        raise InputError(f"no channel '{name}', only {', '.join(sorted(channels))}")
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size == 0 or np.any(freq <= 0):
        raise InputError("channel frequencies must be a list of positive values")
    abcd = np.moveaxis(rlgc.channel_abcd(channels[name], freq), 2, 0)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=skrf.network.a2s(abcd, Z0), z0=Z0, name=name)


def ideal_network(freq, abcd):
    """A 50 ohm 2-port from ABCD matrices [freq, 2, 2], for tests and stand-in channels."""
    freq = np.asarray(freq, dtype=float)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=skrf.network.a2s(np.asarray(abcd), Z0), z0=Z0)


def loss_db(network, freq):
    """Insertion loss between 50 ohm ends at freq."""
    s21 = network.s[:, 1, 0]
    return float(np.interp(freq, network.f, -20 * np.log10(np.abs(s21))))
