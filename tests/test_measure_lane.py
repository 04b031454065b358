import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import InputError  # noqa: E402
from measure.lane import (PRBS_PERIOD, SETTLE_WINDOW, Summer, align_stream, compare_branches,  # noqa: E402
                          compare_word, crossings, lane_figures, main, parse_order, read_sent, settling,
                          slot_samples, summer_figures)
from measure.prbs import prbs7  # noqa: E402
from measure_cli import run_cli  # noqa: E402

UI = 62.5e-12
VDD = 1.2
LATENCY_UI = 40.3
SENT = prbs7(600).astype(np.uint8)
STEP = 1e-12
T = np.arange(0, 30e-9, STEP)


def cmos_stream(bits, first_bit_time, period, edge=20e-12, t=None):
    """A CMOS waveform holding bits[j] from first_bit_time + j * period, with linear edges."""
    t = T if t is None else t
    levels = np.asarray(bits, dtype=float) * VDD
    times = first_bit_time + period * np.arange(len(bits))
    v = np.full_like(t, levels[0])
    for j in range(1, len(bits)):
        if levels[j] != levels[j - 1]:
            ramp = np.clip((t - times[j]) / edge, 0, 1)
            v = v + (levels[j] - levels[j - 1]) * ramp
    return v


def branch_waveforms(order=range(8), flip=None, t=None):
    streams = {}
    for branch, residue in enumerate(order):
        # Bit n of the branch appears LATENCY_UI after it was sent, and stays 8 UI.
        indices = np.arange(residue, 560, 8)
        bits = SENT[indices].copy()
        if flip is not None and flip[0] == branch:
            bits[flip[1]] ^= 1
        streams[branch] = cmos_stream(bits, (indices[0] + LATENCY_UI) * UI, 8 * UI, t=t)
    return streams


# SAMPLING

def test_crossings_rising_and_falling():
    v = np.where((T > 1e-9) & (T < 2e-9), VDD, 0.0)
    rising = crossings(T, v, VDD / 2, rising=True)
    falling = crossings(T, v, VDD / 2, rising=False)
    assert rising == pytest.approx([1e-9], abs=2e-12)
    assert falling == pytest.approx([2e-9], abs=2e-12)


def test_slot_samples_land_mid_slot():
    bits = SENT[:40]
    v = cmos_stream(bits, 1e-9, 500e-12)
    instants, got, margin = slot_samples(T, v, VDD / 2, 500e-12, 3e-9, 20e-9)
    # Edges ramp over 20 ps from each slot start, so the crossing sits 10 ps in.
    assert ((instants - 1e-9 - 10e-12) % 500e-12) == pytest.approx(np.full(len(instants), 250e-12), abs=3e-12)
    first = int((instants[0] - 1e-9) // 500e-12)
    assert list(got) == list(bits[first:first + len(got)])
    assert margin == pytest.approx(250e-12, abs=5e-12)


def test_slot_samples_need_transitions():
    with pytest.raises(InputError):
        slot_samples(T, np.zeros_like(T), VDD / 2, 500e-12, 1e-9, 20e-9)


# ALIGNMENT

def test_align_stream_finds_latency_and_counts_errors():
    indices = np.arange(3, 400, 8)
    instants = (indices + LATENCY_UI + 4) * UI
    k, errors, latency = align_stream(instants, SENT[indices], SENT, UI, 3)
    assert (k, errors) == (3, 0)
    assert latency == pytest.approx(LATENCY_UI + 4)
    bad = SENT[indices].copy()
    bad[[5, 9]] ^= 1
    assert align_stream(instants, bad, SENT, UI, 3)[1] == 2


def test_align_stream_rejects_wrong_residue():
    indices = np.arange(3, 400, 8)
    instants = (indices + LATENCY_UI) * UI
    assert align_stream(instants, SENT[indices], SENT, UI, 4)[1] > 10


def test_branches_clean_flipped_and_swapped():
    start, stop = 6e-9, 28e-9
    clean, _ = compare_branches(T, branch_waveforms(), SENT, UI, list(range(8)), start, stop, VDD)
    assert clean["errors"] == 0 and clean["branches"] == 8 and clean["bits"] >= 127
    assert clean["latency_ui"] == pytest.approx(LATENCY_UI + 4, abs=0.5)

    flipped, _ = compare_branches(T, branch_waveforms(flip=(5, 20)), SENT, UI, list(range(8)), start, stop, VDD)
    assert flipped["errors"] == 1 and flipped["errors_b5"] == 1

    # Branches 2 and 6 carry each other's bits.
    swapped_order = [0, 1, 6, 3, 4, 5, 2, 7]
    swapped, _ = compare_branches(T, branch_waveforms(order=swapped_order), SENT, UI, list(range(8)), start, stop, VDD)
    assert swapped["errors_b2"] > 5 and swapped["errors_b6"] > 5


# BRANCH ROTATION

def test_rotation_is_found_with_no_errors():
    rotated = [(branch + 3) % 8 for branch in range(8)]
    figures, _ = compare_branches(T, branch_waveforms(order=rotated), SENT, UI, list(range(8)), 6e-9, 28e-9, VDD)
    assert figures["branch_rotation"] == 3
    assert figures["errors"] == 0
    assert figures["rotation_runner_up_errors"] > 50


def test_rotation_of_a_cyclic_order_other_than_the_identity():
    wiring = [0, 2, 4, 6, 1, 3, 5, 7]
    carried = [(residue + 5) % 8 for residue in wiring]
    figures, _ = compare_branches(T, branch_waveforms(order=carried), SENT, UI, wiring, 6e-9, 28e-9, VDD)
    assert (figures["branch_rotation"], figures["errors"]) == (5, 0)


def test_wrong_wired_branches_show_errors_at_the_common_rotation():
    # Branches 1 and 4 carry each other's bits, so no rotation fits all eight.
    carried = [(branch + 3) % 8 for branch in range(8)]
    carried[1], carried[4] = carried[4], carried[1]
    figures, _ = compare_branches(T, branch_waveforms(order=carried), SENT, UI, list(range(8)), 6e-9, 28e-9, VDD)
    assert figures["branch_rotation"] == 3
    assert figures["errors_b1"] > 5 and figures["errors_b4"] > 5
    assert sum(figures[f"errors_b{branch}"] for branch in (0, 2, 3, 5, 6, 7)) == 0


def test_branches_that_carry_the_same_bits_have_no_rotation():
    with pytest.raises(InputError, match="rotation"):
        compare_branches(T, branch_waveforms(order=[2] * 8), SENT, UI, list(range(8)), 6e-9, 28e-9, VDD)


@pytest.mark.parametrize("first_edge_ui, latency_ui", [(200, 80), (330, 306)])
def test_word_compare(first_edge_ui, latency_ui):
    # Word bits of branch 0 (residue 0): bits 8n, sixteen a word, one word per 128 UI. The lane's word
    # latency is about 300 UI, beyond the branches' 127 UI window.
    word_clk_edges = (np.arange(2) * 128 + first_edge_ui) * UI
    first_k = first_edge_ui - latency_ui
    word_bits = []
    for position in range(16):
        bits = [SENT[first_k + 128 * word + 8 * position] for word in range(2)]
        # the word changes as word_clk falls, 64 UI before each rising edge
        word_bits.append(cmos_stream(bits, word_clk_edges[0] - 64 * UI, 128 * UI))
    word_clk = cmos_stream([0, 1, 0, 1], word_clk_edges[0] - 64 * UI, 64 * UI)
    stop = T[-1] - 0.1e-9
    got = compare_word(T, word_bits, word_clk, SENT, UI, 0, 5e-9, stop, VDD)
    assert got["word_errors"] == 0 and got["word_bits"] == 32 and got["words"] == 2
    assert got["word_latency_ui"] == pytest.approx(latency_ui, abs=0.5)
    word_bits[3] = VDD - word_bits[3]
    assert compare_word(T, word_bits, word_clk, SENT, UI, 0, 5e-9, stop, VDD)["word_errors"] == 2


def test_word_compare_with_too_short_a_sent_record_fails():
    word_clk = cmos_stream([0, 1, 0], 2e-9, 4e-9)
    word_bits = [cmos_stream([0], 0.0, 1e-9)] * 16
    with pytest.raises(InputError):
        compare_word(T, word_bits, word_clk, SENT[:100], UI, 0, 1e-9, 20e-9, VDD)


# SUMMER OUTPUT
# Bit j peaks at the summer output at LAG + j UI with a cos^2 pulse two UI wide, plus a
# postcursor pulse one UI later; the latches decide APERTURE after the clock crossing.

LONG_T = np.arange(0, 40e-9, 1e-12)
LONG_SENT = prbs7(700).astype(np.uint8)
LAG = 20.4 * UI
APERTURE = -15e-12
CM = 2.3


def pulse(tau):
    return np.where(np.abs(tau) < UI, np.cos(np.pi * tau / (2 * UI)) ** 2, 0.0)


def summer_wave(main, post=0.0, envelope=None, t=LONG_T):
    symbols = 2.0 * LONG_SENT - 1.0
    v = np.zeros_like(t)
    step = t[1] - t[0]
    span = int(np.ceil(3 * UI / step))
    for j, symbol in enumerate(symbols):
        centre = LAG + j * UI
        first = max(int((centre - UI) / step), 0)
        if first >= len(t):
            break
        local = t[first:first + span] - centre
        v[first:first + span] += symbol * (main * pulse(local) + post * pulse(local - UI))
    if envelope is not None:
        v *= envelope(t)
    return v


def lane_clock(t=LONG_T, aperture=APERTURE):
    # rising crossings at LAG - aperture + 2n UI, so the even bits peak at the decision instants
    return np.sin(np.pi * (t - LAG + aperture) / UI)


def summers(even, odd, cm=None, aperture=APERTURE, start=6e-9, t=LONG_T):
    clock = lane_clock(t)
    cm = np.full_like(t, CM) if cm is None else cm
    result = []
    for rising, v in ((True, even), (False, odd)):
        edges = crossings(t, clock, 0.0, rising=rising)
        result.append(Summer(t, v, cm, edges[edges > start] + aperture, LONG_SENT, UI))
    return result


def test_settled_summer_known_eye_and_cursors():
    wave = summer_wave(0.08, 0.02)
    figures = summer_figures(summers(wave, wave))
    assert figures["h0_mv"] == pytest.approx(80.0, abs=0.01)
    assert figures["h1_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["eye_height_mv"] == pytest.approx(2 * (80.0 - 20.0), abs=0.2)
    assert figures["eye_start_ns"] < 6.3
    assert figures["eye_decisions"] >= PRBS_PERIOD + SETTLE_WINDOW
    assert figures["settle_h0_deviation_pct"] < 0.01


def test_settled_summer_width_of_a_cos2_pulse_is_one_ui():
    wave = summer_wave(0.08)
    figures = summer_figures(summers(wave, wave))
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.02)
    assert figures["eye_height_mv"] == pytest.approx(160.0, abs=0.2)


@pytest.mark.parametrize("aperture", [0.0, -APERTURE])
def test_summer_is_sampled_at_the_decision_instant(aperture):
    # Sampling at the crossing, or with the aperture's sign swapped, misses the pulse's peak.
    wave = summer_wave(0.08)
    figures = summer_figures(summers(wave, wave, aperture=aperture))
    assert figures["h0_mv"] < 0.97 * 80.0


def test_eye_window_opens_where_the_summer_settles():
    # h0 rises as 1 - 0.3 exp(-t / 2 ns); a 4 ns window averages it to within 2% from 3.7 ns on.
    envelope = lambda t: 1.0 - 0.3 * np.exp(-t / 2e-9)  # noqa: E731
    wave = summer_wave(0.08, envelope=envelope)
    settled = summers(wave, wave, start=1.5e-9)
    first, h0_deviation, _, early = settling(settled[0])
    start_ns = settled[0].grid[first] * 1e9
    assert 3.7 <= start_ns < 3.7 + 1.01
    assert h0_deviation <= 0.02
    assert early > 0.03
    figures = summer_figures(settled)
    assert figures["eye_start_ns"] == pytest.approx(start_ns, abs=0.07)
    # the eye is taken from the settled part only
    assert figures["eye_height_mv"] > 2 * 80.0 * (1 - 0.3 * np.exp(-start_ns / 2))
    assert figures["eye_height_mv"] < 160.0


def test_common_mode_drift_holds_the_eye_window_back():
    # 25 mV of common mode decaying with 3 ns; a 4 ns window averages it to 5% of h0 (4 mV) from 3.7 ns on.
    wave = summer_wave(0.08)
    cm = CM + 0.025 * np.exp(-LONG_T / 3e-9)
    summer = summers(wave, wave, cm=cm, start=1.5e-9)[0]
    first, h0_deviation, cm_deviation, _ = settling(summer)
    assert 3.7 <= summer.grid[first] * 1e9 < 3.7 + 1.01
    assert cm_deviation <= 0.05 and h0_deviation < 1e-4


@pytest.mark.parametrize("slow", ["even", "odd"])
def test_eye_start_is_the_later_summer(slow):
    envelope = lambda t: 1.0 - 0.3 * np.exp(-t / 3e-9)  # noqa: E731
    settled, drifting = summer_wave(0.08), summer_wave(0.08, envelope=envelope)
    pair = (drifting, settled) if slow == "even" else (settled, drifting)
    late = summers(drifting, drifting, start=1.5e-9)[0]
    figures = summer_figures(summers(*pair, start=1.5e-9))
    assert figures["eye_start_ns"] == pytest.approx(late.grid[settling(late)[0]] * 1e9, abs=0.07)


def test_drift_to_the_end_fails():
    ramp = lambda t: 1.0 + 0.5 * t / 40e-9  # noqa: E731
    wave = summer_wave(0.08, envelope=ramp)
    with pytest.raises(InputError, match="does not settle"):
        summer_figures(summers(wave, wave))


def test_too_short_a_run_has_no_settled_window():
    short = LONG_T[LONG_T < 22e-9]
    wave = summer_wave(0.08, t=short)
    with pytest.raises(InputError, match="twin"):
        settling(summers(wave, wave, t=short)[0])


@pytest.mark.parametrize("even_mv, odd_mv", [(90.0, 70.0), (70.0, 90.0)])
def test_worst_summer_sets_eye_and_threshold_distance(even_mv, odd_mv):
    even, odd = summer_wave(even_mv * 1e-3), summer_wave(odd_mv * 1e-3)
    figures = summer_figures(summers(even, odd), threshold_mv=80.0)
    assert figures["h0_even_mv"] == pytest.approx(even_mv, abs=0.05)
    assert figures["h0_odd_mv"] == pytest.approx(odd_mv, abs=0.05)
    assert figures["eye_height_mv"] == pytest.approx(2 * 70.0, abs=0.2)
    assert figures["h0_threshold_pct"] == pytest.approx(12.5, abs=0.02)


def test_threshold_distance_in_both_directions():
    wave = summer_wave(0.08)
    assert summer_figures(summers(wave, wave), threshold_mv=100.0)["h0_threshold_pct"] == pytest.approx(20.0, abs=0.02)
    assert summer_figures(summers(wave, wave), threshold_mv=64.0)["h0_threshold_pct"] == pytest.approx(25.0, abs=0.02)
    with pytest.raises(InputError):
        summer_figures(summers(wave, wave), threshold_mv=0.0)


def test_eye_bits_span_both_summers():
    wave = summer_wave(0.08)
    pair = summers(wave, wave)
    figures = summer_figures(pair)
    first = int(np.searchsorted(pair[0].grid, figures["eye_start_ns"] * 1e-9 - 1e-15))
    assert figures["eye_first_bit"] in (pair[0].index[first], pair[0].index[first] - 1)
    # bit j peaks at LAG + j UI
    assert figures["eye_first_bit"] == round((figures["eye_start_ns"] * 1e-9 - LAG) / UI)
    assert figures["eye_last_bit"] - figures["eye_first_bit"] + 1 >= 2 * figures["eye_decisions"]


# WHOLE LANE
# A lane file whose branches carry the bits at rotation 3 of the wiring's order, so the word
# of branch 0 holds bits 8n + 3.

WORD_EDGE_UI, WORD_LATENCY_UI = 500, 297
ROTATION = 3


def write_lane(path, t, aperture_wave=APERTURE, envelope=None):
    columns = {"time": t}
    for supply in ("vcc_afe", "vcc_dfe", "vcc_dmx", "vcc_c2c", "vdd", "vdd_tree"):
        columns[f"i({supply})"] = np.full_like(t, -0.01)
    for node in ("padp", "padn", "vterm"):
        columns[f"v({node})"] = np.full_like(t, 1.7)
    wave = summer_wave(0.08, 0.02, t=t) if envelope is None else summer_wave(0.08, 0.02, t=t, envelope=envelope)
    for summer in ("sum_e", "sum_o"):
        columns[f"v({summer}p)"] = CM + wave / 2
        columns[f"v({summer}n)"] = CM - wave / 2
    clock = lane_clock(t, aperture_wave)
    columns["v(ckp)"] = 2.0 + clock / 2
    columns["v(ckn)"] = 2.0 - clock / 2
    for branch in range(8):
        indices = np.arange((branch + ROTATION) % 8, 690, 8)
        columns[f"v(b{branch})"] = cmos_stream(LONG_SENT[indices], (indices[0] + LATENCY_UI) * UI, 8 * UI, t=t)
    columns["v(err_e)"] = columns["v(b6)"]
    columns["v(err_o)"] = columns["v(b7)"]
    first_k = WORD_EDGE_UI - WORD_LATENCY_UI
    change = (WORD_EDGE_UI - 64) * UI
    for position, bit in enumerate((0, 1, 2, 3, 4, 5, 6, 7, 64, 65, 66, 67, 68, 69, 70, 71)):
        bits = [LONG_SENT[first_k + 128 * word + 8 * position] for word in range(2)]
        columns[f"v(word{bit})"] = cmos_stream(bits, change, 128 * UI, t=t)
    columns["v(word_clk)"] = cmos_stream([0, 1, 0, 1], change, 64 * UI, t=t)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")


@pytest.fixture(scope="module")
def lane_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane")
    write_lane(folder / "lane_wave.txt", np.arange(0, 40e-9, 2e-12))
    sent = folder / "sent_bits.txt"
    sent.write_text("# index bit\n" + "".join(f"{index} {bit}\n" for index, bit in enumerate(LONG_SENT)))
    return folder / "lane_wave.txt", sent


def lane_cli(wave, sent, *extra):
    result, figures = run_cli("measure.lane", main, "--wave", wave, "--sent", sent, "--start-ns", 6,
                              "--word-start-ns", 20, "--vcc", 2.5, "--vdd", 1.2, "--error-pairs", "err_e=6,err_o=7",
                              *extra)
    return result, figures


def test_lane_finds_its_rotation_and_uses_it_for_the_word(lane_files):
    result, figures = lane_cli(*lane_files, "--aperture-ps", -15, "--threshold-mv", 100)
    assert result.returncode == 0, result.stderr
    assert figures["branch_rotation"] == ROTATION
    assert figures["errors"] == 0 and figures["word_errors"] == 0 and figures["word_bits"] == 32
    assert figures["word_latency_ui"] == pytest.approx(WORD_LATENCY_UI, abs=0.5)
    assert figures["error_bit_mismatches"] == 0
    assert figures["h0_mv"] == pytest.approx(80.0, abs=0.05)
    assert figures["h0_threshold_pct"] == pytest.approx(20.0, abs=0.1)
    assert figures["eye_height_mv"] == pytest.approx(120.0, abs=0.3)
    assert figures["eye_decisions"] >= PRBS_PERIOD and figures["eye_settled"] == 1


def test_lane_sampled_without_the_aperture_reads_a_smaller_cursor(lane_files):
    result, figures = lane_cli(*lane_files, "--aperture-ps", 0)
    assert result.returncode == 0, result.stderr
    assert figures["h0_mv"] < 0.97 * 80.0
    assert "h0_threshold_pct" not in figures


def test_lane_that_never_settles_keeps_its_compare_and_loses_its_eye(tmp_path):
    wave = tmp_path / "lane_wave.txt"
    write_lane(wave, np.arange(0, 40e-9, 2e-12), envelope=lambda t: 1.0 + 0.5 * t / 40e-9)
    sent = tmp_path / "sent_bits.txt"
    sent.write_text("# index bit\n" + "".join(f"{index} {bit}\n" for index, bit in enumerate(LONG_SENT)))
    result, figures = lane_cli(wave, sent, "--aperture-ps", -15, "--threshold-mv", 100)
    assert result.returncode == 0, result.stderr
    assert figures["errors"] == 0 and figures["bits"] > 0 and figures["eye_settled"] == 0
    assert "does not settle" in result.stderr
    assert not {"eye_height_mv", "eye_width_ui", "h0_threshold_pct"} & set(figures)


def test_lane_needs_the_aperture(lane_files):
    result, figures = lane_cli(*lane_files)
    assert result.returncode != 0 and "--aperture-ps" in result.stderr
    assert figures == {}


# INPUTS

def test_sent_file_garbled_or_missing(tmp_path):
    good = tmp_path / "sent.txt"
    good.write_text("# index bit\n0 1\n1 0\n2 1\n")
    assert list(read_sent(good)) == [1, 0, 1]
    skipped = tmp_path / "skipped.txt"
    skipped.write_text("# index bit\n0 1\n2 0\n")
    with pytest.raises(InputError):
        read_sent(skipped)
    with pytest.raises(InputError):
        read_sent(tmp_path / "absent.txt")


def test_order_must_be_a_permutation():
    assert parse_order("1,0,2,3,4,5,6,7")[0] == 1
    with pytest.raises(InputError):
        parse_order("0,0,2,3,4,5,6,7")


def test_cli_fails_on_a_wave_without_the_summers(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text("time v(b0)\n0 0\n1e-9 1.2\n")
    sent = tmp_path / "sent.txt"
    sent.write_text("# index bit\n0 1\n1 0\n")
    result, figures = run_cli("measure.lane", main, "--wave", wave, "--sent", sent, "--start-ns", 0.1,
                              "--vcc", 2.5, "--vdd", 1.2, "--aperture-ps", -3.27)
    assert result.returncode == 1 and figures == {}


def test_cli_fails_on_missing_wave(tmp_path):
    sent = tmp_path / "sent.txt"
    sent.write_text("# index bit\n0 1\n1 0\n")
    code = main(["--wave", str(tmp_path / "none.txt"), "--sent", str(sent), "--start-ns", "5",
                 "--vcc", "2.5", "--vdd", "1.2", "--aperture-ps", "-3.27"])
    assert code == 1
