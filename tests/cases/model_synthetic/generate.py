#!/usr/bin/env python3
import argparse
from pathlib import Path

import numpy as np

STEP = 400e6
STOP = 40e9
REF = {"vga": 32, "att": 0, "ctle": 3}
ATT_LOSS = 10 ** (-10 / 20)
TERMINATION = 100.0  # differential
PAD_C = 100e-15  # differential, 200 fF a side


# BLOCKS
def vga_response(freq, code, att):
    s = 2j * np.pi * freq
    gain = 2.0 * (23 + 2 * code) / 100 * (ATT_LOSS if att else 1.0)
    return gain / (1 + s / (2 * np.pi * 20e9)) * np.exp(-s * 20e-12)


def ctle_response(freq, code):
    s = 2j * np.pi * freq
    pole = 2 * np.pi * 12e9
    peaking = 10 ** ((2 + 1.4 * code) / 20)
    zero = pole / peaking
    return (1 + s / zero) / peaking / (1 + s / pole) / (1 + s / (2 * np.pi * 30e9)) * np.exp(-s * 15e-12)


def summer_response(freq):
    s = 2j * np.pi * freq
    return 1.2 / (1 + s / (2 * np.pi * 22e9)) * np.exp(-s * 8e-12)


def zin_response(freq):
    s = 2j * np.pi * freq
    return TERMINATION / (1 + s * TERMINATION * PAD_C)


# FILES
def lines(header, rows):
    note = "# synthetic, written by tests/cases/model_synthetic/generate.py"
    return "\n".join([header, note] + [" ".join(row) for row in rows]) + "\n"


def complex_rows(keys, freq, values):
    return [[*keys, f"{f:.6g}", f"{v.real:.6e}", f"{v.imag:.6e}"] for f, v in zip(freq, values)]


def write_case(out, step=STEP, stop=STOP, vga=vga_response, ctle=ctle_response, summer=summer_response, zin=zin_response):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    freq = step * np.arange(1, int(round(stop / step)) + 1)

    info = [("corner", "tt"), ("ref_vga", REF["vga"]), ("ref_att", REF["att"]), ("ref_ctle", REF["ctle"]),
            ("freq_step_hz", f"{step:g}"), ("freq_stop_hz", f"{stop:g}"), ("vcc", "2.5"), ("vdd", "1.2"), ("temp", "27")]
    (out / "char_info.txt").write_text(lines("# key value", [[k, str(v)] for k, v in info]))

    rows = []
    for att in (0, 1):
        for code in range(64):
            rows += complex_rows([str(att), str(code)], freq, vga(freq, code, att) * ctle(freq, REF["ctle"]))
    (out / "frontend_vga.txt").write_text(lines("# att vga_code freq_hz re im", rows))

    rows = []
    for code in range(8):
        rows += complex_rows([str(code)], freq, vga(freq, REF["vga"], REF["att"]) * ctle(freq, code))
    (out / "frontend_ctle.txt").write_text(lines("# ctle_code freq_hz re im", rows))

    rows = complex_rows(["0"], freq, zin(freq)) + complex_rows(["1"], freq, zin(freq))
    (out / "zin.txt").write_text(lines("# att freq_hz re im", rows))
    (out / "summer.txt").write_text(lines("# freq_hz re im", complex_rows([], freq, summer(freq))))

    (out / "h1.txt").write_text(lines("# h1_code h1_mv", [[str(c), f"{3.0 * c:.3f}"] for c in (0, 8, 16, 24, 31)]))
    clocked = [[str(c), f"{1.0 + 1.2 * c:.3f}"] for c in (0, 16, 32, 48, 63)]
    (out / "clocked_dlev.txt").write_text(lines("# dlev_code threshold_mv", clocked))
    latch = [["sensitivity_mv", "1.5"], ["threshold_after_zero_mv", "3.0"], ["threshold_after_one_mv", "0.0"],
             ["centre_from_static_mv", "1.0"], ["trim_step_mv", "1.0"], ["residual_offset_mv", "0.5"]]
    (out / "latch.txt").write_text(lines("# key value", latch))
    trim = [["data", str(c), f"{0.5 - 1.0 * c:.3f}"] for c in (-32, -16, 0, 16, 31)]
    trim += [["error", str(c), f"{-0.3 - 1.1 * c:.3f}"] for c in (-32, -16, 0, 16, 31)]
    (out / "trim.txt").write_text(lines("# latch trim_code threshold_mv", trim))
    (out / "delays.txt").write_text(lines("# key value", [["clock_delay_ps", "35.0"], ["latch_aperture_ps", "0"]]))
    ampm = [["200", "0", "63", "41.0"], ["600", "0", "32", "42.5"], ["1000", "1", "0", "44.0"], ["1000", "0", "16", "43.1"]]
    (out / "ampm.txt").write_text(lines("# swing_mvppd att vga_code delay_ps", ampm))
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    parser.add_argument("--step", type=float, default=STEP)
    parser.add_argument("--stop", type=float, default=STOP)
    args = parser.parse_args()
    write_case(args.out, args.step, args.stop)


if __name__ == "__main__":
    main()
