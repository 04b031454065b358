import argparse
import sys

import numpy as np

from measure import InputError, cli, read_table
from measure.energy import energy_figures, window_mean
from measure.eye import eye_height, eye_span
from measure.prbs import PERIOD as PRBS_PERIOD

BRANCHES = 8
SLOT_BITS = 8  # a 2 Gb/s branch carries every eighth bit
SETTLE_WINDOW = 32  # decisions a summer, 4 ns
SETTLE_STEP = 8  # decisions, 1 ns
SETTLE_TOLERANCE = 0.02  # of the settled h0
# The summer common mode creeps by about 0.05 mV/ns with the npn13G2 thermal nodes long after
# the lane decodes, and the latches take only the difference, so it is held to 5% of h0.
SETTLE_CM_TOLERANCE = 0.05  # of the settled h0
WORD_BITS = (0, 1, 2, 3, 4, 5, 6, 7, 64, 65, 66, 67, 68, 69, 70, 71)  # branch 0 in word time order
SUPPLIES = ("vcc_afe", "vcc_dfe", "vcc_dmx", "vcc_c2c", "vdd", "vdd_tree")


# CMOS SAMPLING

def crossings(t, v, level, rising=None):
    """Times where v crosses level, by linear interpolation; rising True, False or None for both."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def slot_samples(t, v, level, period, start, stop):
    """Sample a stream at the middle of its slots, which are placed from its own transitions.

    The slot phase is the circular mean of the transition times modulo the period. Returns the
    sampling instants, the bits and the worst distance from an instant to a transition, in s.
    """
    edges = crossings(t, v, level)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 4:
        raise InputError(f"only {len(edges)} transitions between {start:g} and {stop:g} s")
    angle = 2 * np.pi * edges / period
    phase = (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)) % 1.0 * period
    first = phase + period / 2 + np.ceil((start - phase - period / 2) / period) * period
    instants = np.arange(first, stop, period)
    bits = (np.interp(instants, t, v) > level).astype(np.uint8)
    distance = np.min(np.abs(instants[:, None] - edges[None, :]), axis=1)
    return instants, bits, float(distance.min())


# ALIGNMENT

def align_stream(instants, bits, sent, ui, residue, step=SLOT_BITS, window_ui=127):
    """Sent index of the first sample that matches best, with k = residue mod step.

    The latency (first instant less k UI) must lie in [0, window_ui) UI, which makes k unique.
    Returns (k, errors, latency_ui).
    """
    sent = np.asarray(sent, dtype=np.uint8)
    best = None
    for k in range(residue % step, len(sent), step):
        latency = instants[0] / ui - k
        if not 0 <= latency < window_ui:
            continue
        index = k + step * np.arange(len(bits))
        if index[-1] >= len(sent):
            break
        errors = int(np.count_nonzero(sent[index] != bits))
        if best is None or errors < best[1]:
            best = (k, errors, latency)
    if best is None:
        raise InputError(f"no alignment of residue {residue} within {window_ui} UI of latency")
    return best


def compare_branches(t, streams, sent, ui, order, start, stop, vdd):
    """Compare every branch with the sent bits at the one rotation of the wiring's order that fits best.

    streams maps branch number to its waveform. Branch b carries bits 8n + (order[b] + rotation) mod 8.
    The rotation follows the channel's delay and the divider phase, so it is found, not assumed. A tie
    between rotations means the branches cannot be told apart and fails.
    """
    slots = {branch: slot_samples(t, v, vdd / 2, SLOT_BITS * ui, start, stop) for branch, v in sorted(streams.items())}
    totals, alignments = [], []
    for rotation in range(BRANCHES):
        aligned = {branch: align_stream(instants, bits, sent, ui, (order[branch] + rotation) % BRANCHES)
                   for branch, (instants, bits, _) in slots.items()}
        totals.append(sum(errors for _, errors, _ in aligned.values()))
        alignments.append(aligned)
    ranked = sorted(range(BRANCHES), key=lambda rotation: totals[rotation])
    rotation, runner_up = ranked[0], ranked[1]
    if totals[runner_up] == totals[rotation]:
        raise InputError(f"no unique branch rotation: rotations {rotation} and {runner_up} both give "
                         f"{totals[rotation]} errors")

    figures = {"errors": 0, "bits": 0, "branches": 0, "branch_rotation": rotation,
               "rotation_runner_up": runner_up, "rotation_runner_up_errors": totals[runner_up]}
    latencies, first = [], {}
    for branch, (instants, bits, _) in slots.items():
        k, errors, latency = alignments[rotation][branch]
        figures["errors"] += errors
        figures["bits"] += len(bits)
        figures["branches"] += 1
        figures[f"errors_b{branch}"] = errors
        latencies.append(latency)
        first[branch] = (instants, k)
    figures["sample_margin_ps"] = min(margin for _, _, margin in slots.values()) * 1e12
    figures["latency_ui"] = float(np.mean(latencies))
    return figures, first


def compare_word(t, word_bits, word_clk, sent, ui, residue, start, stop, vdd):
    """Branch 0 through the tree and the gearbox: 16 bits a word, sampled on word_clk rising edges.

    A word bit reaches its word_clk edge some 300 UI after it was sent (the tree holds 17 branch
    slots and the gearbox two clk_250 cycles), far beyond the branches' 127 UI. Branch 0's bits
    are a PRBS7 of their own with a period of 127 slots (8 UI each), so any latency under that
    period has one alignment.
    """
    edges = crossings(t, word_clk, vdd / 2, rising=True)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) == 0:
        raise InputError("no word_clk rising edge in the compare window")
    received = []
    for edge in edges:
        received.extend(int(np.interp(edge, t, v) > vdd / 2) for v in word_bits)
    instants = np.repeat(edges, len(word_bits))
    k, errors, latency = align_stream(instants, np.array(received, dtype=np.uint8), sent, ui, residue,
                                      window_ui=SLOT_BITS * PRBS_PERIOD)
    return {"word_errors": errors, "word_bits": len(received), "words": len(edges), "word_latency_ui": latency}


# SUMMER OUTPUT
# Each summer is sampled where its latch decides: the clock crossing plus the latch aperture,
# which the model characterises and samples at too.

def clock_instants(t, clock, start, stop, rising):
    edges = crossings(t, clock, 0.0, rising=rising)
    return edges[(edges > start) & (edges < stop)]


class Summer:
    """Decisions of one half-rate summer on a 2 UI grid from its first decision instant."""

    def __init__(self, t, v, cm, instants, sent, ui, margin_ui=0.5):
        period = 2 * ui
        instants = instants[(instants > t[0] + margin_ui * period) & (instants < t[-1] - margin_ui * period)]
        if len(instants) < 16:
            raise InputError(f"only {len(instants)} clock instants on the summer output")
        self.t, self.v, self.ui = t, v, ui
        self.grid = instants[0] + period * np.arange(len(instants))
        self.samples = np.interp(self.grid, t, v)
        self.cm = np.interp(self.grid, t, cm)
        received = (self.samples > 0).astype(np.uint8)
        even = align_stream(self.grid, received, sent, ui, 0, step=2, window_ui=127)
        odd = align_stream(self.grid, received, sent, ui, 1, step=2, window_ui=127)
        k = odd[0] if odd[1] < even[1] else even[0]
        self.index = k + 2 * np.arange(len(self.grid))
        if self.index[-1] + 1 >= len(sent) or k < 2:
            raise InputError("the sent record does not cover the summer's decisions and their neighbours")
        self.sent = np.asarray(sent, dtype=np.uint8)
        self.symbols = 2.0 * self.sent - 1.0

    def __len__(self):
        return len(self.grid)

    def fit(self, first, count):
        """Precursor, h0, h1, h2 and offset over decisions first .. first + count - 1, by least squares."""
        index = self.index[first:first + count]
        symbols = self.symbols
        matrix = np.column_stack([symbols[index + 1], symbols[index], symbols[index - 1], symbols[index - 2],
                                  np.ones(len(index))])
        return np.linalg.lstsq(matrix, self.samples[first:first + count], rcond=None)[0]

    def eye(self, first):
        """Eye height (V) and width (UI) over decisions first to the last."""
        period = 2 * self.ui
        t0 = self.grid[first]
        bits = self.sent[self.index[first:]]
        height = eye_height(self.t, self.v, period, t0, bits)
        left, right = eye_span(self.t, self.v, period, t0, bits)
        return height, 2 * (right - left)


def settling(summer, window=SETTLE_WINDOW, step=SETTLE_STEP, tolerance=SETTLE_TOLERANCE,
             cm_tolerance=SETTLE_CM_TOLERANCE):
    """First decision from which the summer is settled, and the largest deviations from there on.

    A window of decisions is compared with its twin, the window a whole number of PRBS7 periods
    (127 decisions) later that ends in the last period of the run. Both hold the same bits, so
    their cursor fits differ only where the lane drifts and not by pattern. A window passes when
    h0 is within tolerance and the summer common mode within cm_tolerance of the twin's h0. The windows are spaced by
    step from the last one back; the settled part starts at the earliest window from which every
    later one passes. Returns (first decision, h0 deviation, common-mode deviation, deviation of the
    first window), deviations as fractions of h0.
    """
    count = len(summer)
    last = count - window - PRBS_PERIOD
    if last < 0:
        raise InputError(f"{count} decisions hold no {window}-decision window with a twin a PRBS7 period later")
    starts = np.arange(last % step, last + 1, step)
    h0_deviation, cm_deviation = [], []
    for start in starts:
        twin = start + PRBS_PERIOD * ((count - window - start) // PRBS_PERIOD)
        own, settled = summer.fit(start, window), summer.fit(twin, window)
        if not settled[1] > 0:
            raise InputError(f"the main cursor of the window at decision {twin} is {settled[1] * 1e3:.2f} mV")
        h0_deviation.append(abs(own[1] - settled[1]) / settled[1])
        cm_deviation.append(abs(summer.cm[start:start + window].mean() - summer.cm[twin:twin + window].mean())
                            / settled[1])
    passes = (np.array(h0_deviation) <= tolerance) & (np.array(cm_deviation) <= cm_tolerance)
    if not passes[-1]:
        raise InputError(
            f"the summer does not settle within the run: the last window that has a twin, at "
            f"{summer.grid[starts[-1]] * 1e9:.2f} ns, is {100 * h0_deviation[-1]:.1f}% off in h0 and "
            f"{100 * cm_deviation[-1]:.1f}% of h0 off in common mode")
    settled_from = len(passes) - int(np.argmin(passes[::-1])) if not passes.all() else 0
    return (int(starts[settled_from]), max(h0_deviation[settled_from:]), max(cm_deviation[settled_from:]),
            h0_deviation[0])


def summer_figures(summers, threshold_mv=None):
    """Settled eye window, eye and cursors of the two summers."""
    settled = [settling(summer) for summer in summers]
    eye_start = max(summer.grid[first] for summer, (first, *_) in zip(summers, settled))
    heights, widths, main, post, decisions, first_bits, last_bits = [], [], [], [], [], [], []
    for summer in summers:
        first = int(np.searchsorted(summer.grid, eye_start - 1e-15))
        decisions.append(len(summer) - first)
        if decisions[-1] < PRBS_PERIOD:
            raise InputError(f"only {decisions[-1]} settled decisions at a summer, fewer than {PRBS_PERIOD}")
        height, width = summer.eye(first)
        fit = summer.fit(first, len(summer) - first)
        heights.append(height)
        widths.append(width)
        main.append(fit[1])
        post.append(fit[2])
        first_bits.append(summer.index[first])
        last_bits.append(summer.index[-1])

    figures = {
        "eye_start_ns": eye_start * 1e9,
        "eye_decisions": min(decisions),
        "eye_first_bit": int(min(first_bits)),
        "eye_last_bit": int(max(last_bits)),
        "settle_window_ns": SETTLE_WINDOW * 2 * summers[0].ui * 1e9,
        "settle_tolerance_pct": 100 * SETTLE_TOLERANCE,
        "settle_cm_tolerance_pct": 100 * SETTLE_CM_TOLERANCE,
        "settle_h0_deviation_pct": 100 * max(result[1] for result in settled),
        "settle_cm_deviation_pct": 100 * max(result[2] for result in settled),
        "settle_first_window_h0_deviation_pct": 100 * max(result[3] for result in settled),
        "eye_height_mv": min(heights) * 1e3,
        "eye_width_ui": min(widths),
        "h0_mv": float(np.mean(main)) * 1e3,
        "h1_mv": float(np.mean(post)) * 1e3,
        "h0_even_mv": main[0] * 1e3,
        "h0_odd_mv": main[1] * 1e3,
    }
    if threshold_mv is not None:
        if not threshold_mv > 0:
            raise InputError(f"the clocked threshold is {threshold_mv} mV, so h0 cannot be held against it")
        figures["h0_threshold_pct"] = max(100 * abs(h0 * 1e3 - threshold_mv) / threshold_mv for h0 in main)
    return figures


# ALL FIGURES

def lane_figures(table, sent, ui, order, start, stop, vcc, vdd, error_pairs, aperture, word_start=None,
                 threshold_mv=None):
    t = table["time"]
    figures = {}

    streams = {branch: table[f"v(b{branch})"] for branch in range(BRANCHES)}
    branch_figures, first = compare_branches(t, streams, sent, ui, order, start, stop, vdd)
    figures.update(branch_figures)

    word = compare_word(t, [table[f"v(word{bit})"] for bit in WORD_BITS], table["v(word_clk)"],
                        sent, ui, (order[0] + figures["branch_rotation"]) % BRANCHES,
                        start if word_start is None else word_start, stop, vdd)
    figures["errors"] += word["word_errors"]
    figures.update(word)

    # ERROR BITS AGAINST THEIR DATA BITS
    mismatches = 0
    for name, branch in error_pairs.items():
        instants, _ = first[branch]
        data = np.interp(instants, t, streams[branch]) > vdd / 2
        error = np.interp(instants, t, table[f"v({name})"]) > vdd / 2
        mismatches += int(np.count_nonzero(data != error))
    figures["error_bit_mismatches"] = mismatches

    # SUMMER EYE AND CURSORS
    clock = table["v(ckp)"] - table["v(ckn)"]
    summers = []
    for rising, positive, negative in ((True, "v(sum_ep)", "v(sum_en)"), (False, "v(sum_op)", "v(sum_on)")):
        instants = clock_instants(t, clock, start, stop, rising) + aperture
        summers.append(Summer(t, table[positive] - table[negative], 0.5 * (table[positive] + table[negative]),
                              instants, sent, ui))
    # A lane that decodes but never settles keeps its compare figures; its eye figures are left
    # out with the reason on stderr, so the eye rows read as not measured.
    try:
        figures.update(summer_figures(summers, threshold_mv))
        figures["eye_settled"] = 1
    except InputError as error:
        print(f"measure.lane: no settled eye window: {error}", file=sys.stderr)
        figures["eye_settled"] = 0

    # PAD COMMON MODE
    pad_cm = 0.5 * (table["v(padp)"] + table["v(padn)"])
    figures["pad_cm_offset_mv"] = (window_mean(t, pad_cm, start, stop) - window_mean(t, table["v(vterm)"], start, stop)) * 1e3

    # ENERGY
    # The tree of branch 0 has its own supply and stands for all eight.
    currents = {name: table[f"i({name})"] for name in SUPPLIES}
    volts = {name: (vdd if name.startswith("vdd") else vcc) for name in SUPPLIES}
    energy = energy_figures(t, currents, volts, {"vdd_tree": BRANCHES}, start, stop)
    figures["energy_pj_per_bit"] = energy["energy_pj_per_bit"]
    figures["power_mw"] = energy["power_mw"]
    for name in SUPPLIES:
        figures[f"power_{name}_mw"] = energy[f"power_{name}_mw"]
    return figures


def read_sent(path):
    table = read_table(path, required=("index", "bit"))
    index = table.integers("index")
    if np.any(index != np.arange(len(index))):
        raise InputError(f"{path}: indices must run 0, 1, 2 ...")
    bits = table.integers("bit")
    if np.any((bits != 0) & (bits != 1)):
        raise InputError(f"{path}: bits must be 0 or 1")
    return bits.astype(np.uint8)


def parse_order(text):
    order = [int(word) for word in text.split(",")]
    if sorted(order) != list(range(BRANCHES)):
        raise InputError(f"branch order {text} is not a permutation of 0..{BRANCHES - 1}")
    return order


def parse_pairs(text):
    pairs = {}
    for item in text.split(","):
        name, _, branch = item.partition("=")
        if not branch.isdigit() or not 0 <= int(branch) < BRANCHES:
            raise InputError(f"error pair '{item}' is not NAME=BRANCH")
        pairs[name] = int(branch)
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.lane",
                                     description="Figures of the transistor lane from its waveform file.")
    parser.add_argument("--wave", required=True)
    parser.add_argument("--sent", required=True)
    parser.add_argument("--ui-ps", type=float, default=62.5)
    parser.add_argument("--start-ns", type=float, required=True, help="start of the compare window")
    parser.add_argument("--word-start-ns", type=float, help="start of the word compare (default: --start-ns)")
    parser.add_argument("--vcc", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--order", default="0,1,2,3,4,5,6,7",
                        help="the wiring's cyclic order: branch b carries bits 8n + (order[b] + rotation) mod 8")
    parser.add_argument("--aperture-ps", type=float, required=True,
                        help="latch aperture, from the clock crossing to the decision instant")
    parser.add_argument("--threshold-mv", type=float, help="clocked error-latch threshold of the trained dlev code")
    parser.add_argument("--error-pairs", default="err_e=0,err_o=1", help="error bit and the branch of its data bit")

    def compute(args):
        table = read_table(args.wave, required=("time",))
        sent = read_sent(args.sent)
        t = table["time"]
        word_start = None if args.word_start_ns is None else args.word_start_ns * 1e-9
        return lane_figures(table, sent, args.ui_ps * 1e-12, parse_order(args.order), args.start_ns * 1e-9,
                            t[-1], args.vcc, args.vdd, parse_pairs(args.error_pairs), args.aperture_ps * 1e-12,
                            word_start, args.threshold_mv)

    return cli("measure.lane", parser, compute, argv)


if __name__ == "__main__":
    raise SystemExit(main())
