import argparse
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import InputError  # noqa: E402
from measure.errlatch import code_threshold, hold_samples  # noqa: E402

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


def segment_rows(path, valid, form):
    """The three words of each row of a segment file, each row checked by valid(words)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3 or not words[0].isdigit() or not valid(words):
            raise MeasureError(f"{path}:{number}: {form}: {line.strip()}")
        rows.append(words)
    return rows


def read_segments(path):
    rows = segment_rows(path, lambda words: words[1] in ("trim", "h1p", "h1n"), "not a segment")
    return {int(index): (kind, int(code)) for index, kind, code in rows}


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
    """trim and h1 tables from the DFE transients: time seg win y de ee do."""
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
        if kind == "trim":
            for latch, column in (("data", 4), ("error", 5)):
                found.setdefault((latch, "trim", code), []).append(crossing(block, column, f"{latch} trim {code}"))
        else:
            # the last point of a hold, where the odd latch has decided
            ends[(kind, code)] = block[-1]
    trim = [(latch, str(code), f"{np.mean(v) * 1e3:.4f}")
            for latch in ("data", "error") for (name, kind, code), v in found.items() if kind == "trim" and name == latch]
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


def read_clocked_segments(path):
    rows = segment_rows(path, lambda words: words[1].isdigit() and words[2] in ("-1", "1"),
                        "not 'segment code after'")
    segments = {int(index): (int(code), int(after)) for index, code, after in rows}
    if not segments:
        raise MeasureError(f"{path}: no segments")
    return segments


def clocked_searches(work, name):
    """Every search of a clocked deck: {(code, after): (threshold V, bracket V, overlaps)}.

    The bracket is the lowest level decided one less the highest decided zero."""
    work = Path(work)
    segments = read_clocked_segments(work / f"{name}_segments.txt")
    data = read_real(work / f"{name}.txt", 7)
    time, seg, win, level, pattern, ck, vq = data.T
    index = np.floor(seg + 0.5).astype(int)
    found = {}
    for number, (code, after) in sorted(segments.items()):
        inside = (win > 0.99) & (index == number)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"{name} segment {number}: no points in its window")
        try:
            samples = hold_samples(time[inside], level[inside], pattern[inside], ck[inside], vq[inside])
            threshold, overlaps = code_threshold(code, samples)
        except InputError as error:
            raise MeasureError(f"{name} code {code} after {after}: {error}") from None
        searched = samples[samples[:, 1] > 0.5]
        if len(searched) < 4:
            raise MeasureError(f"{name} code {code} after {after}: {len(searched)} searched decisions")
        if (code, after) in found:
            raise MeasureError(f"{name}: code {code} after {after} searched twice")
        bracket = searched[searched[:, 3] > 0, 0].min() - searched[searched[:, 3] <= 0, 0].max()
        found[(code, after)] = (threshold, float(bracket), overlaps)
    return found


def clocked_table(work, out):
    """clocked_dlev.txt, the mean of the searches after zeros and after ones."""
    found = clocked_searches(work, "clocked")
    codes = sorted({code for code, _ in found})
    rows, detail = [], []
    for code in codes:
        if (code, -1) not in found or (code, 1) not in found:
            raise MeasureError(f"clocked code {code}: a search after zeros and one after ones are needed")
        after_zero, bracket_zero, overlaps_zero = found[(code, -1)]
        after_one, bracket_one, overlaps_one = found[(code, 1)]
        mean = (after_zero + after_one) / 2
        rows.append((str(code), f"{mean * 1e3:.4f}"))
        detail.append((str(code), f"{after_zero * 1e3:.4f}", f"{after_one * 1e3:.4f}",
                       f"{max(bracket_zero, bracket_one) * 1e3:.4f}", str(overlaps_zero + overlaps_one)))
    if 0 not in codes:
        raise MeasureError("clocked: no code 0")
    write_rows(Path(out) / "clocked_dlev.txt", "# dlev_code threshold_mv", rows)
    write_rows(Path(work) / "clocked_detail.txt",
               "# dlev_code after_zeros_mv after_ones_mv bracket_mv overlaps", detail)
    return rows


def read_schedule(path):
    """Rows of sensitivity_schedule.txt: decision, decision time (s), kind, after."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if (len(words) != 4 or not words[0].isdigit() or not _is_number(words[1])
                or words[2] not in ("sure", "search") or words[3] not in ("1", "-1")):
            raise MeasureError(f"{path}:{number}: not 'decision decision_ps kind after': {line.strip()}")
        rows.append((int(words[0]), float(words[1]) * 1e-12, words[2], int(words[3])))
    if not rows:
        raise MeasureError(f"{path}: no decisions")
    return rows


def crossings(time, values, rising):
    sign = values > 0
    index = np.nonzero((~sign[:-1] & sign[1:]) if rising else (sign[:-1] & ~sign[1:]))[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def decisions(time, ck, y, de, schedule, reach_s=30e-12):
    """(kind, after, summer output at the rising clock crossing, latch output 1/20 of the hold
    before its end) for every scheduled decision."""
    rising = crossings(time, ck, True)
    falling = crossings(time, ck, False)
    out = []
    for number, expected, kind, after in schedule:
        near = rising[np.abs(rising - expected) < reach_s]
        if near.size != 1:
            raise MeasureError(f"decision {number}: {near.size} rising clock crossings near {expected * 1e12:.1f} ps")
        start = near[0]
        ends = falling[falling > start]
        if ends.size == 0:
            raise MeasureError(f"decision {number}: the hold does not end in the run")
        end = ends[0]
        held = np.interp(end - (end - start) / 20, time, de)
        out.append((kind, after, float(np.interp(start, time, y)), float(held)))
    return out


def latch_thresholds(rows, resolved=0.5):
    """The data latch's threshold (V at the summer output) after a zero and after a one.

    After a zero a one counts only if it is held at `resolved` of a sure decision's level at
    the end of the hold, and after a one a zero likewise, so a decision left unresolved in its
    half period falls on the side that costs the eye."""
    sure = [(after, held) for kind, after, _, held in rows if kind == "sure"]
    if len(sure) < 2 or any(after * held <= 0 for after, held in sure):
        raise MeasureError("a sure decision was held with the wrong sign, or there are fewer than two")
    full = float(np.median([abs(held) for _, held in sure]))
    found = {}
    for after in (-1, 1):
        shift = after * resolved * full
        samples = np.array([(y, 1.0, held + shift, held + shift) for kind, row_after, y, held in rows
                            if kind == "search" and row_after == after])
        if len(samples) < 4:
            raise MeasureError(f"{len(samples)} searched decisions after {'a one' if after > 0 else 'a zero'}")
        try:
            found[after], _ = code_threshold(0, samples)
        except InputError as error:
            raise MeasureError(f"the search after {'a one' if after > 0 else 'a zero'}: {error}") from None
    return found[-1], found[1]


def sensitivity_mv(after_zero_v, after_one_v):
    """Half the band between the threshold after a zero and the one after a one (mV): what an
    input must clear beyond the band's centre, which the trim walk takes as the latch's offset."""
    return max(after_zero_v - after_one_v, 0.0) / 2 * 1e3


def trim_step_mv(path):
    """The data latch's threshold step a trim code, from the slope of trim.txt's data rows."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    codes, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#") or words[0] != "data":
            continue
        if len(words) != 3 or not _is_number(words[1]) or not _is_number(words[2]):
            raise MeasureError(f"{path}:{number}: not 'data code threshold_mv': {line.strip()}")
        codes.append(float(words[1]))
        values.append(float(words[2]))
    if len(codes) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    slope = np.polyfit(codes, values, 1)[0]
    if slope == 0:
        raise MeasureError(f"{path}: the data threshold does not move with the trim code")
    return abs(float(slope)), float(np.interp(0.0, codes, values)) if 0.0 in codes else None


def latch(work, out):
    """latch.txt: the data latch's sensitivity and its residual offset after trim, half a step."""
    work, out = Path(work), Path(out)
    step, threshold_mv = trim_step_mv(out / "trim.txt")
    if threshold_mv is None:
        raise MeasureError(f"{out / 'trim.txt'}: no data row at trim 0")
    data = read_real(work / "sensitivity.txt", 4)
    after_zero, after_one = latch_thresholds(decisions(*data.T, read_schedule(work / "sensitivity_schedule.txt")))
    write_rows(out / "latch.txt", "# key value", [
        ("sensitivity_mv", f"{sensitivity_mv(after_zero, after_one):.4f}"),
        ("threshold_after_zero_mv", f"{after_zero * 1e3:.4f}"),
        ("threshold_after_one_mv", f"{after_one * 1e3:.4f}"),
        ("centre_from_static_mv", f"{(after_zero + after_one) / 2 * 1e3 - threshold_mv:.4f}"),
        ("trim_step_mv", f"{step:.4f}"),
        ("residual_offset_mv", f"{step / 2:.4f}"),
    ])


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
    parser.add_argument("step", choices=["frontend", "dfe", "aperture", "load", "clocked", "sensitivity"])
    parser.add_argument("--work", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--ref-ctle", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        if args.step == "frontend":
            frontend(args.work, args.out, args.ref_ctle)
        elif args.step == "dfe":
            dfe(args.work, args.out)
        elif args.step == "clocked":
            clocked_table(args.work, args.out)
        elif args.step == "sensitivity":
            latch(args.work, args.out)
        elif args.step == "aperture":
            print(f"{aperture(args.work):.3f}")
        else:
            resistance, capacitance = load(args.work)
            print(f"{resistance:.6g} {capacitance:.6g}")
    except (MeasureError, InputError) as error:
        print(f"measure_char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
