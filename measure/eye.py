import argparse
import sys

import numpy as np

from measure import InputError, cli, read_table

SCAN_STEPS = 64  # phase steps per UI


# SAMPLING

def _check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise InputError("waveform needs matching time and voltage vectors of two points or more")
    if np.any(np.diff(t) < 0):
        raise InputError("waveform time goes backwards")
    return t, v


def _sample(t, v, instants):
    slack = 1e-9 * (t[-1] - t[0])  # rounding of t0 + k * ui at the ends
    if instants.min() < t[0] - slack or instants.max() > t[-1] + slack:
        raise InputError(
            f"sampling instants {instants.min():.6g} to {instants.max():.6g} s "
            f"leave the waveform ({t[0]:.6g} to {t[-1]:.6g} s)"
        )
    return np.interp(instants, t, v)


def _check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise InputError("bits must be a flat list of 0 and 1")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise InputError("bits need at least one 1 and one 0")
    return bits.astype(bool)


def _opening(t, v, ui, t0, bits, offset_ui):
    samples = _sample(t, v, t0 + (np.arange(len(bits)) + offset_ui) * ui)
    return float(samples[bits].min() - samples[~bits].max())


def opening(t, v, ui, t0, bits, offset_ui=0.0):
    """Lowest one minus highest zero, sampling bit k at t0 + (k + offset_ui) * ui."""
    t, v = _check_waveform(t, v)
    return _opening(t, v, ui, t0, _check_bits(bits), offset_ui)


def eye_height(t, v, ui, t0, bits):
    return opening(t, v, ui, t0, bits, 0.0)


# PHASE SCAN

def eye_span(t, v, ui, t0, bits):
    """Edges (left, right) in UI of the open region around the sampling instant; (0, 0) if closed."""
    t, v = _check_waveform(t, v)
    bits = _check_bits(bits)
    offsets = np.arange(-SCAN_STEPS // 2, SCAN_STEPS // 2 + 1) / SCAN_STEPS
    openings = np.array([_opening(t, v, ui, t0, bits, offset) for offset in offsets])

    centre = SCAN_STEPS // 2
    if openings[centre] <= 0:
        return 0.0, 0.0

    def edge(direction):
        index = centre
        while 0 <= index + direction < len(offsets) and openings[index + direction] > 0:
            index += direction
        outer = index + direction
        if not 0 <= outer < len(offsets):
            return float(offsets[index])
        # Closing point by linear interpolation between the last open and first shut step.
        inner_open, outer_open = openings[index], openings[outer]
        fraction = inner_open / (inner_open - outer_open)
        return float(offsets[index] + fraction * (offsets[outer] - offsets[index]))

    return edge(-1), edge(1)


def eye_width(t, v, ui, t0, bits):
    left, right = eye_span(t, v, ui, t0, bits)
    return right - left


# ALIGNMENT

def instant_count(t, ui, t0, margin_ui=0.0):
    t = np.asarray(t, dtype=float)
    if t0 - margin_ui * ui < t[0]:
        return 0
    return int(np.floor((t[-1] - t0 - margin_ui * ui) / ui + 1e-9)) + 1


def align_bits(t, v, ui, t0, reference_bits, count=None):
    """Offset into a repeating reference that best matches sign(v) at the instants, as (offset, errors, compared)."""
    t, v = _check_waveform(t, v)
    reference = _check_bits(reference_bits).astype(np.uint8)
    if count is None:
        count = instant_count(t, ui, t0, 0.5)
    if count < 1:
        raise InputError("no sampling instant inside the waveform")
    received = (_sample(t, v, t0 + np.arange(count) * ui) > 0).astype(np.uint8)
    period = len(reference)
    index = (np.arange(period)[:, None] + np.arange(count)[None, :]) % period
    errors = np.count_nonzero(reference[index] != received[None, :], axis=1)
    offset = int(np.argmin(errors))
    return offset, int(errors[offset]), int(count)


# FILES

def read_bits(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise InputError(f"{path}: not a bit list ({error})") from error
    bits = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("#"):
            continue
        for token in line.split():
            if set(token) - {"0", "1"}:
                raise InputError(f"{path}:{number}: '{token}' is not a bit string")
            bits.extend(int(char) for char in token)
    if not bits:
        raise InputError(f"{path}: no bits")
    return np.array(bits, dtype=np.uint8)


def read_waveform(path, column=None, negative=None):
    table = read_table(path, required=("time",))
    if negative is not None and column is None:
        raise InputError("--neg needs --column")
    if column is None:
        others = [name for name in table.names if name != "time"]
        if len(others) != 1:
            raise InputError(f"{path}: name the voltage column with --column (found {' '.join(others)})")
        column = others[0]
    v = table[column]
    if negative is not None:
        v = v - table[negative]
    return table["time"], v


def figures_from_files(path, ui, t0, bits_path, column=None, negative=None, align=False, count=None):
    if ui <= 0:
        raise InputError("UI must be positive")
    t, v = read_waveform(path, column, negative)
    bits = read_bits(bits_path)
    figures = {}
    if align:
        if count is None:
            count = instant_count(t, ui, t0, 0.5)
        offset, errors, _ = align_bits(t, v, ui, t0, bits, count)
        bits = bits[(offset + np.arange(count)) % len(bits)]
        figures.update(bit_offset=offset, sign_errors=errors)
    elif count is not None:
        if count > len(bits):
            raise InputError(f"{bits_path}: {len(bits)} bits, {count} asked for")
        bits = bits[:count]
    left, right = eye_span(t, v, ui, t0, bits)
    figures = {
        "eye_height_mv": eye_height(t, v, ui, t0, bits) * 1e3,
        "eye_width_ui": right - left,
        "eye_left_ui": left,
        "eye_right_ui": right,
        "eye_bits": int(len(bits)),
        **figures,
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.eye",
        description="Eye height (mV, from a waveform in V) and width (UI) at given sampling instants.",
    )
    parser.add_argument("file", help="waveform table with a time column")
    parser.add_argument("--ui", type=float, required=True, help="unit interval, s")
    parser.add_argument("--t0", type=float, required=True, help="first sampling instant, s")
    parser.add_argument("--bits-file", required=True, help="0/1 bits, bit k sampled at t0 + k*UI")
    parser.add_argument("--column", help="voltage column (default: the only one besides time)")
    parser.add_argument("--neg", help="column subtracted from --column for a differential voltage")
    parser.add_argument("--align", action="store_true",
                        help="treat the bits as a repeating reference and align it to sign(v)")
    parser.add_argument("--count", type=int, help="number of bits used")
    return cli(
        "measure.eye",
        parser,
        lambda args: figures_from_files(
            args.file, args.ui, args.t0, args.bits_file, args.column, args.neg, args.align, args.count
        ),
        argv,
    )


if __name__ == "__main__":
    sys.exit(main())
