#!/usr/bin/env python3
from pathlib import Path

import numpy as np

PERIOD = 125e-12
POINTS = 8  # samples a period, far coarser than the bench, so the resampling is tested too


def envelope_powerup(time):
    # half amplitude until 3.0 ns, full after: settles exactly 3.0 ns after t=0, at the final
    # amplitude of the code change to the same code
    return np.where(time < 3.0e-9, 0.1, 0.2)


def envelope_code_change(time):
    # settled at 0.1 V until the change at 2 ns, then 0.2 V less an exponential of 1 ns that
    # starts at half: within 2% from 2 + ln(25) ns, so 3.25 ns after the change
    after = np.clip(time - 2e-9, 0, None)
    return np.where(time < 2e-9, 0.1, 0.2 * (1 - 0.5 * np.exp(-after / 1e-9)))


def write_wave(path, stop, envelope):
    time = np.arange(int(round(stop / PERIOD * POINTS)) + 1) * PERIOD / POINTS
    vout = envelope(time) * np.sin(2 * np.pi * time / PERIOD + 0.3)
    lines = [" time                   vout"]
    lines += [f" {t:.9e}  {v:.9e}" for t, v in zip(time, vout)]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(__file__).resolve().parent
    write_wave(folder / "settle_44.txt", 10e-9, envelope_powerup)
    write_wave(folder / "settle_104.txt", 12e-9, envelope_code_change)
    (folder / "settle.txt").write_text("# case kind from_code to_code event_ns\n44 0 4 4 0\n104 1 0 4 2\n")


if __name__ == "__main__":
    main()
