import argparse
import sys
from pathlib import Path

import numpy as np

from model import InputError
from model.characterisation import load
from model.pulse import Link

UI_PS = 62.5
EDGE_PS = 15.0
HAND_PHASE_PS = 15.0  # the phase that the first lane ran on at tt, which set its reset timing

CODE_NAMES = ("vga_code", "att", "ctle_code", "h1_code", "trim_de", "trim_do", "trim_ee", "trim_eo", "dlev_code")


# CODES

def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no codes file at {path}")
    codes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise InputError(f"{path}:{number}: expected 'name value', got {line!r}")
        try:
            codes[fields[0]] = int(fields[1])
        except ValueError:
            raise InputError(f"{path}:{number}: {fields[1]!r} is not an integer") from None
    missing = [name for name in CODE_NAMES if name not in codes]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return codes


# CLOCK PHASE
# The lane's bench clock crosses (ckp rising) at clock_phase + UI/2 + EDGE/2 after bit 0
# leaves the source, and the latches decide clock_delay + aperture later. The even latch takes
# the rising edge, so the clock may sit at any whole UI; the value nearest the first lane's
# phase keeps its reset release in the same place against the dividers.

def clock_phase(sample_ps, clock_delay_ps, aperture_ps):
    crossing = sample_ps - clock_delay_ps - aperture_ps
    phase = crossing - UI_PS / 2 - EDGE_PS / 2
    return HAND_PHASE_PS + ((phase - HAND_PHASE_PS + UI_PS / 2) % UI_PS) - UI_PS / 2


# EYE FOR THE LANE'S OWN BITS
# Lowest one less highest zero at the summer output, with h1 taken off on the previous bit,
# as the lane measures it on the transistors at its clock instants.

def summer_samples(cursors, main, bits, h1_volts, first=None, last=None):
    """Summer samples of bits first to last, or of every bit whose whole pulse history was sent.

    In a window, bits before the first one sent count as no signal, as before the lane's source
    starts.
    """
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    count = len(symbols)
    history = len(cursors) - 1 - main
    if first is None and last is None:
        start, stop = max(history, 1), count - main
    else:
        if first is None or last is None or not 1 <= first <= last or last + main >= count:
            raise InputError(f"bits {first} to {last} are no window of the {count} sent bits "
                             f"with {main} precursors after it")
        start, stop = first, last + 1
    if stop - start < 16:
        raise InputError(f"{max(stop - start, 0)} bits are too few for an eye")
    padded = np.concatenate([np.zeros(history), symbols])
    samples = np.zeros(stop - start)
    for j, cursor in enumerate(cursors):
        samples += cursor * padded[history + start + main - j:history + stop + main - j]
    samples -= h1_volts * symbols[start - 1:stop - 1]
    return samples, np.asarray(bits[start:stop], dtype=bool)


def eye_height(samples, ones):
    if not ones.any() or ones.all():
        raise InputError("the bits need ones and zeros")
    return float(samples[ones].min() - samples[~ones].max())


def read_bits(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no sent bits at {path}")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[1] not in ("0", "1") or not fields[0].isdigit() or int(fields[0]) != len(bits):
            raise InputError(f"{path}:{number}: expected 'index bit' in order, got {line!r}")
        bits.append(int(fields[1]))
    return np.array(bits, dtype=np.uint8)


def error_pct(model_mv, transistor_mv):
    if not transistor_mv > 0:
        raise InputError(f"the transistors' eye height is {transistor_mv} mV, so no agreement can be taken")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.lane")
    parser.add_argument("what", choices=("phase", "agree", "threshold"))
    parser.add_argument("--char", required=True)
    parser.add_argument("--channel", choices=("long", "short"))
    parser.add_argument("--swing", type=float)
    parser.add_argument("--codes")
    parser.add_argument("--code", type=int, help="dlev code of the threshold")
    parser.add_argument("--sent")
    parser.add_argument("--eye-height-mv", type=float)
    parser.add_argument("--first-bit", type=int, help="first sent bit of the transistors' eye window")
    parser.add_argument("--last-bit", type=int, help="last sent bit of the transistors' eye window")
    args = parser.parse_args(argv)
    try:
        char = load(args.char)
        if args.what == "threshold":
            if args.code is None:
                raise InputError("threshold needs --code")
            print(f"dlev_threshold_mv = {Link(char).agc_target_v(args.code) * 1e3:.3f}")
            return 0

        if args.channel is None or args.swing is None or args.codes is None:
            raise InputError(f"{args.what} needs --channel, --swing and --codes")
        codes = read_codes(args.codes)
        link = Link(char, channel=args.channel, swing_mvppd=args.swing)
        cursors, main_index, sample_ps = link.cursors(codes["vga_code"], codes["att"], codes["ctle_code"])
        if args.what == "phase":
            delays = char.delays
            phase = clock_phase(sample_ps, delays["clock_delay_ps"], delays["latch_aperture_ps"])
            print(f"model_sample_ps = {sample_ps:.2f}")
            print(f"clock_path_ps = {delays['clock_delay_ps']:.2f}")
            print(f"latch_aperture_ps = {delays['latch_aperture_ps']:.3f}")
            print(f"clock_phase_ps = {phase:.2f}")
        else:
            if None in (args.sent, args.eye_height_mv, args.first_bit, args.last_bit):
                raise InputError("agree needs --sent, --eye-height-mv, --first-bit and --last-bit")
            samples, ones = summer_samples(cursors, main_index, read_bits(args.sent), link.h1_v(codes["h1_code"]),
                                           args.first_bit, args.last_bit)
            model_mv = eye_height(samples, ones) * 1e3
            print(f"model_eye_height_mv = {model_mv:.2f}")
            print(f"model_eye_bits = {len(samples)}")
            print(f"model_error_pct = {error_pct(model_mv, args.eye_height_mv):.2f}")
    except (InputError, OSError, ValueError, KeyError) as error:
        print(f"model.lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
