import argparse
import math
import sys
from pathlib import Path

import numpy as np

FREQ_STEP_HZ = 50e6
FREQ_POINTS = 800
LOAD_FREQ_HZ = 8e9


class MeasureError(Exception):
    pass


def read_complex(path):
    """Rows of (freq, re, im) from a wrdata file of one complex vector."""
    data = read_real(path, 3)
    freq = data[:, 0]
    expected = FREQ_STEP_HZ * np.arange(1, FREQ_POINTS + 1)
    if len(freq) != FREQ_POINTS or np.max(np.abs(freq - expected)) > 1e-6 * FREQ_STEP_HZ:
        raise MeasureError(f"{path}: not the grid of {FREQ_POINTS} points at {FREQ_STEP_HZ:g} Hz")
    return freq, data[:, 1] + 1j * data[:, 2]


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def loaded(open_h, zout, yin):
    """Voltage across the DFE input from the front end's open voltage and output impedance."""
    return open_h / (1.0 + zout * yin)


def output_impedance(work, ctle_code):
    # The test current leaves inp and enters inn, so the deck reads the impedance negated.
    _, z = read_complex(Path(work) / f"zout_{ctle_code}.txt")
    return -z


def write_rows(path, header, rows):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(row) + "\n")


def frontend(work, out, ref_ctle=4):
    work = Path(work)
    out = Path(out)
    freq, yin = read_complex(work / "dfe_yin.txt")

    # VGA codes
    zout = output_impedance(work, ref_ctle)
    rows = []
    for att in (0, 1):
        for code in range(64):
            _, open_h = read_complex(work / f"fe_vga_{att}_{code}.txt")
            h = loaded(open_h, zout, yin)
            rows += [(str(att), str(code), f"{f:.6g}", f"{v.real:.8g}", f"{v.imag:.8g}") for f, v in zip(freq, h)]
    write_rows(out / "frontend_vga.txt", "# att vga_code freq_hz re im", rows)

    # CTLE codes
    rows = []
    for code in range(8):
        _, open_h = read_complex(work / f"fe_ctle_{code}.txt")
        h = loaded(open_h, output_impedance(work, code), yin)
        rows += [(str(code), f"{f:.6g}", f"{v.real:.8g}", f"{v.imag:.8g}") for f, v in zip(freq, h)]
    write_rows(out / "frontend_ctle.txt", "# ctle_code freq_hz re im", rows)

    # input impedance
    rows = []
    for att in (0, 1):
        _, z = read_complex(work / f"zin_{att}.txt")
        rows += [(str(att), f"{f:.6g}", f"{v.real:.8g}", f"{v.imag:.8g}") for f, v in zip(freq, z)]
    write_rows(out / "zin.txt", "# att freq_hz re im", rows)

    # summer
    _, s = read_complex(work / "dfe_summer.txt")
    write_rows(out / "summer.txt", "# freq_hz re im",
               [(f"{f:.6g}", f"{v.real:.8g}", f"{v.imag:.8g}") for f, v in zip(freq, s)])


def read_real(path, columns):
    """Rows of a wrdata file of real vectors, with the sweep in the first column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or (number == 1 and not _is_number(words[0])):
            continue
        if len(words) != columns or not all(_is_number(word) for word in words):
            raise MeasureError(f"{path}:{number}: not {columns} numbers: {line.strip()}")
        rows.append([float(word) for word in words])
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return np.array(rows)


def read_segments(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    segments = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3 or not words[0].isdigit() or words[1] not in ("dlev", "trim", "h1p", "h1n"):
            raise MeasureError(f"{path}:{number}: not a segment: {line.strip()}")
        segments[int(words[0])] = (words[1], int(words[2]))
    return segments


def crossing(block, column, name):
    """Summer output (V) where a latch output crosses zero, the output rising with it."""
    y, out = block[:, 3], block[:, column]
    low, high = (0, -1) if y[0] < y[-1] else (-1, 0)
    if not (out[low] < 0 < out[high]):
        raise MeasureError(f"{name}: the latch output does not cross zero in the sweep")
    k = int(np.argmax(np.sign(out[1:]) != np.sign(out[:-1])))
    fraction = out[k] / (out[k] - out[k + 1])
    return y[k] + fraction * (y[k + 1] - y[k])


def dfe(work, out):
    """dlev, trim and h1 tables from the DFE transients: time seg win y de ee do."""
    work = Path(work)
    out = Path(out)
    segments = read_segments(work / "dfe_segments.txt")
    data = np.vstack([read_real(work / name, 7) for name in ("dfe_thresholds.txt", "dfe_h1.txt")])
    inside = data[:, 2] > 0.99
    index = np.floor(data[:, 1] + 0.5).astype(int)
    blocks = {}
    for number in segments:
        block = data[inside & (index == number)]
        if len(block) < 4:
            raise MeasureError(f"segment {number}: {len(block)} points in its window")
        blocks[number] = block

    # thresholds, the mean of every ramp of one code
    found = {}
    ends = {}
    for number, (kind, code) in segments.items():
        block = blocks[number]
        if kind == "dlev":
            found.setdefault(("error", "dlev", code), []).append(crossing(block, 5, f"dlev code {code}"))
        elif kind == "trim":
            for latch, column in (("data", 4), ("error", 5)):
                found.setdefault((latch, "trim", code), []).append(crossing(block, column, f"{latch} trim {code}"))
        else:
            # the last point of a hold, where the odd latch has decided
            ends[(kind, code)] = block[-1]
    dlev = [(str(code), f"{np.mean(v) * 1e3:.4f}") for (_, kind, code), v in found.items() if kind == "dlev"]
    trim = [(latch, str(code), f"{np.mean(v) * 1e3:.4f}")
            for latch in ("data", "error") for (name, kind, code), v in found.items() if kind == "trim" and name == latch]
    write_rows(out / "dlev.txt", "# dlev_code threshold_mv", dlev)
    write_rows(out / "trim.txt", "# latch trim_code threshold_mv", trim)

    codes = sorted({code for _, code in ends})
    rows = []
    for code in codes:
        for kind, sign in (("h1p", 1), ("h1n", -1)):
            if (kind, code) not in ends:
                raise MeasureError(f"h1 code {code}: no {kind} segment")
            decision = ends[(kind, code)][6]
            if sign * decision < 0.12:
                raise MeasureError(f"h1 code {code}: the odd latch did not decide fully ({decision:.3f} V)")
    if 0 not in codes:
        raise MeasureError("h1: no code 0 to subtract")
    zero_high, zero_low = ends[("h1p", 0)][3], ends[("h1n", 0)][3]
    for code in codes:
        high, low = ends[("h1p", code)][3], ends[("h1n", code)][3]
        # with the odd latch at one the tap lowers the even summer output
        step = ((zero_high - high) + (low - zero_low)) / 2
        rows.append((str(code), f"{step * 1e3:.4f}"))
    write_rows(out / "h1.txt", "# h1_code h1_mv", rows)


def aperture(work, first_period_s=250e-12, tolerance=1):
    """Effective sampling instant of the data latch after the rising clock crossing (ps)."""
    data = read_real(Path(work) / "aperture.txt", 4)
    time, ck, y, de = data.T
    rising = np.nonzero((ck[:-1] < 0) & (ck[1:] >= 0))[0]
    offsets, decisions = [], []
    for k in rising:
        t_ck = time[k] - ck[k] * (time[k + 1] - time[k]) / (ck[k + 1] - ck[k])
        if t_ck < first_period_s:
            continue
        window = np.nonzero((time > t_ck - 60e-12) & (time < t_ck + 50e-12))[0]
        ups = [j for j in window[:-1] if y[j] < 0 <= y[j + 1]]
        if len(ups) != 1:
            continue
        j = ups[0]
        t_y = time[j] - y[j] * (time[j + 1] - time[j]) / (y[j + 1] - y[j])
        t_read = t_ck + 45e-12
        offsets.append(t_y - t_ck)
        decisions.append(np.interp(t_read, time, de) > 0)
    if len(offsets) < 6:
        raise MeasureError(f"aperture: {len(offsets)} usable clock periods")
    order = np.argsort(offsets)
    offsets = np.array(offsets)[order]
    decisions = np.array(decisions)[order]
    # the split with the fewest decisions against it: ones before it, zeros after it
    errors = [np.sum(~decisions[:i]) + np.sum(decisions[i:]) for i in range(len(offsets) + 1)]
    best = int(np.argmin(errors))
    if best == 0 or best == len(offsets):
        raise MeasureError("aperture: the decisions do not turn from one to zero within the steps")
    if errors[best] > tolerance:
        raise MeasureError(f"aperture: {errors[best]} decisions against the split")
    return (offsets[best - 1] + offsets[best]) / 2 * 1e12


def load(work):
    """Resistor and capacitor a side that match the DFE input admittance at 8 GHz."""
    freq, yin = read_complex(Path(work) / "dfe_yin.txt")
    index = int(np.argmin(np.abs(freq - LOAD_FREQ_HZ)))
    # A balanced load of y a side has a differential admittance of y/2.
    side = 2.0 * yin[index]
    omega = 2.0 * math.pi * freq[index]
    capacitance = side.imag / omega
    if capacitance <= 0:
        raise MeasureError(f"DFE input admittance is not capacitive at {freq[index]:g} Hz: {side}")
    # A negative input conductance is left out, since a resistor cannot carry it.
    resistance = 1.0 / side.real if side.real > 1e-9 else 1e9
    return resistance, capacitance


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the characterisation from the raw outputs of model/characterise.tcl")
    parser.add_argument("step", choices=["frontend", "dfe", "aperture", "load"])
    parser.add_argument("--work", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--ref-ctle", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        if args.step == "frontend":
            frontend(args.work, args.out, args.ref_ctle)
        elif args.step == "dfe":
            dfe(args.work, args.out)
        elif args.step == "aperture":
            print(f"{aperture(args.work):.3f}")
        else:
            resistance, capacitance = load(args.work)
            print(f"{resistance:.6g} {capacitance:.6g}")
    except MeasureError as error:
        print(f"measure_char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
