import argparse
from pathlib import Path

import numpy as np

from measure import InputError, cli, read_table

COLUMNS = ("time", "code", "after", "level", "pattern", "ck", "vq")


def crossings(time, values, rising):
    sign = values > 0
    if rising:
        index = np.nonzero(~sign[:-1] & sign[1:])[0]
    else:
        index = np.nonzero(sign[:-1] & ~sign[1:])[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def hold_samples(time, level, pattern, ck, vq):
    """One row per hold phase: level and pattern at its start, vq at its middle and its end.

    The sign at the end of the hold is the decision, since err_retime samples it there."""
    if np.any(np.diff(time) <= 0):
        raise InputError("time does not increase")
    starts = crossings(time, ck, rising=True)
    ends = crossings(time, ck, rising=False)
    rows = []
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0:
            break
        end = later[0]
        length = end - start
        rows.append((
            np.interp(start, time, level),
            np.interp(start, time, pattern),
            np.interp(start + length / 2, time, vq),
            np.interp(end - length / 20, time, vq),
        ))
    if not rows:
        raise InputError("no complete hold phase")
    return np.array(rows)


def code_threshold(code, samples):
    """Threshold of one code from its ramped samples; also the count of out-of-order decisions."""
    ramped = samples[samples[:, 1] > 0.5]
    ones = ramped[ramped[:, 3] > 0, 0]
    zeros = ramped[ramped[:, 3] <= 0, 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise InputError(f"code {code}: the ramp does not bracket the threshold")
    if np.median(ones) < np.median(zeros):
        raise InputError(f"code {code}: decisions fall as the level rises")
    highest_zero, lowest_one = zeros.max(), ones.min()
    overlaps = int(np.sum(zeros > lowest_one) + np.sum(ones < highest_zero))
    return (highest_zero + lowest_one) / 2, overlaps


def errlatch_figures(waves, need_mv, margin_mv=5.0):
    """waves: {(code, after): (time, level, pattern, ck, vq)} in seconds and volts, where after
    is -1 for a ramp between sure zeros and +1 for one between sure ones."""
    codes = np.array(sorted({code for code, _ in waves}))
    if len(codes) < 3:
        raise InputError(f"{len(codes)} codes measured, at least 3 needed")
    if 0 not in codes:
        raise InputError("code 0 not measured")

    thresholds, memories, overlaps, ones, zeros = [], [], 0, [], []
    margin = margin_mv * 1e-3

    # PER CODE
    for code in codes:
        pair = []
        for after in (-1, 1):
            if (code, after) not in waves:
                raise InputError(f"code {code}: no ramp after sure {'zeros' if after < 0 else 'ones'}")
            samples = hold_samples(*waves[(code, after)])
            threshold, count = code_threshold(code, samples)
            pair.append(threshold)
            overlaps += count
            ramped = samples[:, 1] > 0.5
            above = ramped & (samples[:, 0] >= threshold + margin)
            below = ramped & (samples[:, 0] <= threshold - margin)
            sure = ~ramped
            ones.extend(samples[(above | sure) & (samples[:, 3] > 0), 3])
            zeros.extend(-samples[(below | sure) & (samples[:, 3] <= 0), 3])
        # The latch remembers the sure decision before each ramped one, so the threshold is
        # taken as the mean of the two and the memory as half their difference.
        thresholds.append((pair[0] + pair[1]) / 2)
        memories.append((pair[0] - pair[1]) / 2)

    if not ones or not zeros:
        raise InputError(f"no one or no zero decided {margin_mv} mV away from the threshold")

    # LINE
    thresholds = np.array(thresholds) * 1e3
    slope, offset = np.polyfit(codes, thresholds, 1)
    deviation = np.abs(thresholds - (offset + slope * codes))
    one_mv = float(np.min(ones)) * 1e3
    zero_mv = float(np.min(zeros)) * 1e3

    return {
        "threshold_mv": float(thresholds[codes == 0][0]),
        "slope_mv_per_code": float(slope),
        "linearity_mv": float(deviation.max()),
        "nonmonotonic_steps": int(np.sum(np.diff(thresholds) <= 0)),
        "memory_mv": float(np.max(np.abs(memories))) * 1e3,
        "decision_overlaps": overlaps,
        "one_mv": one_mv,
        "zero_mv": zero_mv,
        "need_mv": float(need_mv),
        "level_margin_mv": min(one_mv, zero_mv) - float(need_mv),
        "codes": len(codes),
    }


def figures_from_dir(folder, margin_mv):
    folder = Path(folder)
    files = sorted(folder.glob("errlatch_c*.txt"))
    if not files:
        raise InputError(f"{folder}: no errlatch_c*.txt")
    waves = {}
    for path in files:
        table = read_table(path, required=COLUMNS)
        code, after = table.integers("code"), table.integers("after")
        if len(set(code.tolist())) != 1 or len(set(after.tolist())) != 1:
            raise InputError(f"{path}: more than one code or ramp")
        key = (int(code[0]), int(after[0]))
        if key[1] not in (-1, 1):
            raise InputError(f"{path}: after must be -1 or 1")
        if key in waves:
            raise InputError(f"{path}: code {key[0]} ramp {key[1]} measured twice")
        waves[key] = tuple(table[name] for name in ("time", "level", "pattern", "ck", "vq"))
    need = read_table(folder / "need.txt", required=("need_mv",))["need_mv"]
    if len(need) != 1:
        raise InputError(f"{folder / 'need.txt'}: one value expected")
    return errlatch_figures(waves, need[0], margin_mv)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.errlatch",
        description="Error latch threshold against the dlev code, and its held levels, from the "
                    "errlatch_c*.txt waves and need.txt in a run folder.",
    )
    parser.add_argument("folder")
    parser.add_argument("--margin-mv", type=float, default=5.0,
                        help="overdrive below which a decision's held level is not judged")
    return cli("measure.errlatch", parser, lambda args: figures_from_dir(args.folder, args.margin_mv), argv)


if __name__ == "__main__":
    raise SystemExit(main())
