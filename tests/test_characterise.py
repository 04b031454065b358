import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "measure_char.py"
spec = importlib.util.spec_from_file_location("measure_char", SCRIPT)
measure_char = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure_char)

FREQ = measure_char.FREQ_STEP_HZ * np.arange(1, measure_char.FREQ_POINTS + 1)


def write_complex(path, values):
    values = np.broadcast_to(np.asarray(values, complex), FREQ.shape)
    lines = [" frequency h h"] + [f"{f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(FREQ, values)]
    path.write_text("\n".join(lines) + "\n")


def work_folder(tmp_path, open_h=2.0, zout_read=-100.0, yin=0.01, summer=1.5, zin=100.0):
    work = tmp_path / "work"
    work.mkdir()
    for att in (0, 1):
        for code in range(64):
            write_complex(work / f"fe_vga_{att}_{code}.txt", open_h * (1 + code / 63) / (1 + 2 * att))
        write_complex(work / f"zin_{att}.txt", zin)
    for code in range(8):
        write_complex(work / f"fe_ctle_{code}.txt", open_h)
        write_complex(work / f"zout_{code}.txt", zout_read)
    write_complex(work / "dfe_yin.txt", yin)
    write_complex(work / "dfe_summer.txt", summer)
    out = tmp_path / "char"
    out.mkdir()
    return work, out


def table(path):
    lines = path.read_text().splitlines()
    return lines[0], np.array([[float(word) for word in line.split()] for line in lines[1:]])


# KNOWN ANSWERS

def test_loaded_divider(tmp_path):
    # open 2, 100 ohm out, 100 ohm in: half of it reaches the DFE
    work, out = work_folder(tmp_path)
    measure_char.frontend(work, out)
    header, rows = table(out / "frontend_ctle.txt")
    assert header == "# ctle_code freq_hz re im"
    assert rows.shape == (8 * 800, 4)
    assert np.allclose(rows[:, 2], 1.0) and np.allclose(rows[:, 3], 0.0)
    assert rows[0, 1] == pytest.approx(50e6) and rows[-1, 1] == pytest.approx(40e9)


def test_vga_rows_keep_code_and_att(tmp_path):
    work, out = work_folder(tmp_path)
    measure_char.frontend(work, out)
    header, rows = table(out / "frontend_vga.txt")
    assert header == "# att vga_code freq_hz re im"
    top = rows[(rows[:, 0] == 0) & (rows[:, 1] == 63)]
    attenuated = rows[(rows[:, 0] == 1) & (rows[:, 1] == 63)]
    assert np.allclose(top[:, 3], 2.0)
    assert np.allclose(attenuated[:, 3], 2.0 / 3)


def test_summer_and_zin_copied(tmp_path):
    work, out = work_folder(tmp_path, summer=1.5 - 0.25j, zin=95 + 5j)
    measure_char.frontend(work, out)
    _, summer = table(out / "summer.txt")
    _, zin = table(out / "zin.txt")
    assert np.allclose(summer[:, 1:], [1.5, -0.25])
    assert np.allclose(zin[:, 2:], [95, 5])


def test_output_impedance_sign(tmp_path):
    # A swapped sign would give 2 / (1 - 1), which is not finite, or twice the answer.
    work, out = work_folder(tmp_path, zout_read=-50.0, yin=0.01)
    measure_char.frontend(work, out)
    _, rows = table(out / "frontend_ctle.txt")
    assert np.allclose(rows[:, 2], 2.0 / 1.5)


def test_load_per_side(tmp_path):
    # 1 kohm and 20 fF a side is a differential admittance of half of theirs
    resistance, capacitance = 1e3, 20e-15
    side = 1 / resistance + 2j * math.pi * FREQ * capacitance
    work, _ = work_folder(tmp_path, yin=side / 2)
    r, c = measure_char.load(work)
    assert r == pytest.approx(resistance, rel=1e-6)
    assert c == pytest.approx(capacitance, rel=1e-6)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    work, out = work_folder(tmp_path)
    (work / "fe_vga_1_17.txt").unlink()
    with pytest.raises(measure_char.MeasureError):
        measure_char.frontend(work, out)


def test_garbled_line_fails(tmp_path):
    work, out = work_folder(tmp_path)
    path = work / "zout_3.txt"
    lines = path.read_text().splitlines()
    lines[10] = "5.5e8 oops 0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure_char.MeasureError):
        measure_char.frontend(work, out)


def test_short_grid_fails(tmp_path):
    work, out = work_folder(tmp_path)
    path = work / "dfe_yin.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(measure_char.MeasureError):
        measure_char.frontend(work, out)


def test_nan_fails(tmp_path):
    work, out = work_folder(tmp_path)
    path = work / "dfe_summer.txt"
    lines = path.read_text().splitlines()
    lines[5] = f"{FREQ[4]:.8e} nan 0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure_char.MeasureError):
        measure_char.frontend(work, out)


def test_command_line_fails_on_missing_folder(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "load", "--work", str(tmp_path / "none"),
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


# DFE TRANSIENT

def dfe_folder(tmp_path, trim_mv_per_code=-1.2, h1_mv_per_code=4.0, decision=0.3):
    """A synthetic transient: each threshold ramp sweeps y over +-150 mV, alternately up and
    down, and the latch output is 2 (y - threshold); each h1 hold ends at its settled level."""
    work = tmp_path / "work"
    work.mkdir(exist_ok=True)
    segments, rows = [], []
    time, number = 0.0, 0
    for kind, codes in (("trim", [-32, 0, 31]),):
        for code in codes:
            number += 1
            segments.append(f"{number} {kind} {code}")
            y = np.linspace(-0.15, 0.15, 61)
            if number % 2 == 0:
                y = y[::-1]
            data_threshold = trim_mv_per_code * code * 1e-3 if kind == "trim" else 0.0
            error_threshold = data_threshold
            for value in y:
                time += 1e-10
                rows.append((time, number, 1.0, value, 2 * (value - data_threshold),
                             2 * (value - error_threshold), 0.0))
            rows.append((time + 1e-10, number, 0.0, 0.0, 0.0, 0.0, 0.0))
            time += 1e-10
    for code in (0, 8, 31):
        for kind, sign in (("h1p", 1), ("h1n", -1)):
            number += 1
            segments.append(f"{number} {kind} {code}")
            level = sign * 0.07 - sign * h1_mv_per_code * code * 1e-3
            for k in range(5):
                time += 1e-10
                rows.append((time, number, 1.0, level, 0.0, 0.0, sign * decision))
    (work / "dfe_segments.txt").write_text("# segment kind code\n" + "\n".join(segments) + "\n")
    lines = [" time v(seg) v(win) y de ee do"] + [" ".join(f"{v:.9e}" for v in row) for row in rows]
    split = next(k for k, row in enumerate(rows) if row[1] == number - 5) + 1
    (work / "dfe_thresholds.txt").write_text("\n".join(lines[:split]) + "\n")
    (work / "dfe_h1.txt").write_text("\n".join(lines[:1] + lines[split:]) + "\n")
    out = tmp_path / "char"
    out.mkdir(exist_ok=True)
    return work, out


def test_thresholds_and_h1(tmp_path):
    work, out = dfe_folder(tmp_path)
    measure_char.dfe(work, out)
    assert not (out / "dlev.txt").exists()
    lines = (out / "trim.txt").read_text().splitlines()
    assert lines[0] == "# latch trim_code threshold_mv"
    trim = {(w[0], int(w[1])): float(w[2]) for w in (line.split() for line in lines[1:])}
    assert trim[("data", -32)] == pytest.approx(38.4, abs=1e-3)
    assert trim[("error", 31)] == pytest.approx(-37.2, abs=1e-3)
    _, h1 = table(out / "h1.txt")
    # a swapped sign would give -124 mV, a missing halving 248 mV
    assert np.allclose(h1, [[0, 0], [8, 32], [31, 124]], atol=1e-3)


def test_undecided_odd_latch_fails(tmp_path):
    work, out = dfe_folder(tmp_path, decision=0.05)
    with pytest.raises(measure_char.MeasureError, match="did not decide"):
        measure_char.dfe(work, out)


def test_threshold_outside_sweep_fails(tmp_path):
    work, out = dfe_folder(tmp_path, trim_mv_per_code=-6.0)
    with pytest.raises(measure_char.MeasureError, match="does not cross"):
        measure_char.dfe(work, out)


def test_garbled_segment_fails(tmp_path):
    work, out = dfe_folder(tmp_path)
    path = work / "dfe_segments.txt"
    path.write_text(path.read_text().replace("trim", "trm", 1))
    with pytest.raises(measure_char.MeasureError):
        measure_char.dfe(work, out)


# TCL PROCS

TCL = ROOT / "model" / "characterise.tcl"


def tclsh(script, env=None):
    return subprocess.run([shutil.which("tclsh")], input=f"source {TCL}\n{script}\n", capture_output=True, text=True,
                          env=env)


def test_schedule_times_increase():
    script = """
set char::vdd 1.2
foreach part {thresholds h1} {
    lassign [char::dfe_schedule $part 0 24] points segments stop
    puts "$part [expr {[llength $segments] / 3}] $stop"
    dict for {name list} $points {
        set last -1
        foreach {time value} $list {
            if {$time <= $last} { puts "bad $name $time" }
            set last $time
        }
    }
}
"""
    result = tclsh(script)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.split("\n")
    assert not any(line.startswith("bad") for line in lines)
    counts = {line.split()[0]: int(line.split()[1]) for line in lines if line.strip()}
    assert counts == {"thresholds": 10, "h1": 10}


def test_bits_twos_complement():
    result = tclsh("puts [char::bits -32 6]\nputs [char::bits 31 6]\nputs [char::bits -1 6]")
    assert result.stdout.split("\n")[:3] == ["0 0 0 0 0 1", "1 1 1 1 1 0", "1 1 1 1 1 1"]


def test_missing_supply_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_HEADER": "/dev/null", "SIGNOFF_NETLIST": "/dev/null",
           "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}
    result = tclsh(f"if {{[catch {{characterise {ROOT} {tmp_path / 'char'}}} m]}} {{puts stderr $m; exit 1}}", env=env)
    assert result.returncode != 0
    assert "SIGNOFF_VCC is not set" in result.stderr


def test_missing_ngspice_fails(tmp_path):
    # bash is there, ngspice is not
    (tmp_path / "bash").symlink_to(shutil.which("bash"))
    env = {"PATH": str(tmp_path)}
    script = f"""
set char::work {tmp_path}
if {{[catch {{char::run empty "* empty" {{}}}} m]}} {{ puts stderr $m; exit 1 }}
"""
    result = tclsh(script, env=env)
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


# APERTURE

def aperture_folder(tmp_path, aperture_ps=-3.0, flips=()):
    """Clock crossings every 125 ps, a summer output step that moves by 2 ps a period, and a
    decision of one when the step comes before the aperture; periods in flips decide wrong."""
    work = tmp_path / "work"
    work.mkdir(exist_ok=True)
    time = np.arange(0, 3.2e-9, 0.5e-12)
    ck = np.sin(2 * np.pi * (time - 0.1e-12) / 125e-12)
    y = -np.ones_like(time) * 0.07
    de = np.zeros_like(time)
    for k in range(2, 24):
        t_ck = 125e-12 * k
        offset = (-20 + 2 * (k - 2)) * 1e-12
        high = (time > t_ck + offset) & (time < t_ck + 40e-12)
        y[high] = 0.07
        one = (offset < aperture_ps * 1e-12) != (k in flips)
        hold = (time > t_ck) & (time < t_ck + 62.5e-12)
        de[hold] = 0.19 if one else -0.19
    lines = [" time ck y de"] + [f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}" for a, b, c, d in zip(time, ck, y, de)]
    (work / "aperture.txt").write_text("\n".join(lines) + "\n")
    return work


def test_aperture_known(tmp_path):
    # steps at -20, -18, ... ps: the split falls between -4 and -2 ps
    assert measure_char.aperture(aperture_folder(tmp_path, -3.0)) == pytest.approx(-3.0, abs=0.6)


def test_aperture_sign(tmp_path):
    assert measure_char.aperture(aperture_folder(tmp_path, 5.0)) == pytest.approx(5.0, abs=0.6)


def test_aperture_no_turn_fails(tmp_path):
    with pytest.raises(measure_char.MeasureError, match="do not turn"):
        measure_char.aperture(aperture_folder(tmp_path, 40.0))


def test_aperture_scattered_decisions_fail(tmp_path):
    with pytest.raises(measure_char.MeasureError, match="against the split"):
        measure_char.aperture(aperture_folder(tmp_path, -3.0, flips=(3, 6, 18)))


# CLOCKED DLEV THRESHOLD

PAIR_S = 250e-12


def clocked_waves(work, searches, name="clocked", inverted=False):
    """A synthetic clocked deck: one searched decision and one sure one a pair, the clock rising
    at each decision. searches: (code, after, threshold mV, levels mV); a searched decision is a
    one when its level is above the threshold, held at 190 mV."""
    work.mkdir(exist_ok=True)
    segments, pairs = [], []
    for number, (code, after, threshold, levels) in enumerate(searches, 1):
        segments.append(f"{number} {code} {after}")
        pairs.append((0, 0, levels[0], after, None))
        pairs += [(number, 1, level, after, level > threshold) for level in levels]
    pairs.append((0, 0, 0.0, 1, None))
    rows = []
    for j, (number, window, level, after, one) in enumerate(pairs):
        for step in range(100):
            t = j * PAIR_S + step * PAIR_S / 100
            phase = (t - 50e-12) % 125e-12
            ck = np.sin(2 * np.pi * phase / 125e-12)
            searched = t % PAIR_S < 125e-12 + 20e-12 and t % PAIR_S >= 20e-12
            held = (1 if one else -1) if searched and one is not None else after
            if inverted:
                held = -held
            rows.append((t, number, window, level * 1e-3, 1.0 if searched else -1.0, ck, 0.19 * held))
    lines = [" time v(seg) v(win) v(lev) v(sq) ck vq"] + [" ".join(f"{v:.9e}" for v in row) for row in rows]
    (work / f"{name}.txt").write_text("\n".join(lines) + "\n")
    (work / f"{name}_segments.txt").write_text("# segment code after\n" + "\n".join(segments) + "\n")
    return work


def half_steps(low, high):
    return [low + 0.5 + k for k in range(int(high - low))]


CLOCKED = [
    (0, -1, 1.0, half_steps(-5, 5)), (0, 1, -1.0, half_steps(-5, 5)),
    (16, -1, 21.0, half_steps(12, 30)), (16, 1, 17.0, half_steps(12, 30)),
    (63, -1, 70.0, half_steps(60, 78)), (63, 1, 66.0, half_steps(60, 78)),
]


def test_clocked_table_known_answer(tmp_path):
    work = clocked_waves(tmp_path / "work", CLOCKED)
    out = tmp_path / "char"
    out.mkdir()
    measure_char.clocked_table(work, out)
    header, rows = table(out / "clocked_dlev.txt")
    assert header == "# dlev_code threshold_mv"
    # the mean of after zeros and after ones; a factor of 2 or one side alone is far off
    assert np.allclose(rows, [[0, 0.0], [16, 19.0], [63, 68.0]], atol=1e-6)
    _, detail = table(work / "clocked_detail.txt")
    assert np.allclose(detail[1], [16, 21.0, 17.0, 1.0, 0], atol=1e-6)


def test_clocked_table_either_order(tmp_path):
    work = clocked_waves(tmp_path / "work", CLOCKED[::-1])
    measure_char.clocked_table(work, tmp_path)
    _, rows = table(tmp_path / "clocked_dlev.txt")
    assert np.allclose(rows, [[0, 0.0], [16, 19.0], [63, 68.0]], atol=1e-6)


def test_clocked_inverted_latch_fails(tmp_path):
    work = clocked_waves(tmp_path / "work", CLOCKED, inverted=True)
    with pytest.raises(measure_char.MeasureError, match="fall as the level rises"):
        measure_char.clocked_table(work, tmp_path)


def test_clocked_threshold_outside_search_fails(tmp_path):
    work = clocked_waves(tmp_path / "work", CLOCKED[:2] + [(16, -1, 40.0, half_steps(12, 30)), CLOCKED[3]])
    with pytest.raises(measure_char.MeasureError, match="code 16 after -1.*bracket"):
        measure_char.clocked_table(work, tmp_path)


def test_clocked_one_side_missing_fails(tmp_path):
    work = clocked_waves(tmp_path / "work", CLOCKED[:3])
    with pytest.raises(measure_char.MeasureError, match="code 16: a search after zeros and one after ones"):
        measure_char.clocked_table(work, tmp_path)


def test_clocked_garbled_segment_fails(tmp_path):
    work = clocked_waves(tmp_path / "work", CLOCKED)
    path = work / "clocked_segments.txt"
    path.write_text(path.read_text().replace("16 1", "16 one", 1))
    with pytest.raises(measure_char.MeasureError, match="segment code after"):
        measure_char.clocked_table(work, tmp_path)


def test_clocked_schedule_times_increase():
    script = """
set char::vdd 1.2
lassign [char::clocked_schedule {{0 -1 0.0 0.01 4} {0 1 0.0 0.01 4} {32 -1 0.05 0.03 4} {32 1 0.05 0.03 4}}] points segments stop
puts "segments $segments"
dict for {name list} $points {
    set last -1
    foreach {time value} $list {
        if {$time <= $last} { puts "bad $name $time" }
        set last $time
    }
}
puts "steps [dict get $points step]"
"""
    result = tclsh(script)
    assert result.returncode == 0, result.stderr
    assert "bad" not in result.stdout
    assert "segments 1 0 -1 2 0 1 3 32 -1 4 32 1" in result.stdout
    steps = [float(word) for word in result.stdout.split("steps ")[1].split()[1::2]]
    # each search's step shrinks by clocked_ratio (0.6) from its first
    assert 0.03 in steps and pytest.approx(0.018) in steps and pytest.approx(0.0036) in steps


# DATA LATCH SENSITIVITY

FULL_V = 0.3


def sensitivity_waves(work, after_zero_mv, after_one_mv, wrong_sure=False, inverted=False, weak_mv=0.0):
    """Even decisions 125 ps apart from 165 ps: a sure one, then a searched one, by turns. A
    searched decision is a one when the summer output is above the threshold for its side, held
    at a fifth of a sure one within weak_mv of it."""
    work.mkdir(exist_ok=True)
    schedule = []
    for after, threshold in ((-1, after_zero_mv), (1, after_one_mv)):
        for level in (threshold + offset for offset in (-4.5, 3.5, -0.5, 0.5, -1.5, 1.5, 2.5, -2.5)):
            schedule += [("sure", after, after * 100.0), ("search", after, level, threshold)]
    first = 165e-12
    lines = ["# decision decision_ps kind after"]
    time = np.arange(0, first + 125e-12 * (len(schedule) + 1), 0.5e-12)
    ck = np.sin(2 * np.pi * (time - first) / 125e-12)
    y = np.zeros_like(time)
    de = np.zeros_like(time)
    for n, entry in enumerate(schedule):
        kind, after, level = entry[:3]
        at = first + n * 125e-12
        lines.append(f"{n + 1} {at * 1e12:.3f} {kind} {after}")
        y[(time > at - 110e-12) & (time <= at + 15e-12)] = level * 1e-3
        if kind == "search":
            held = (FULL_V if level > entry[3] else -FULL_V) * (0.2 if abs(level - entry[3]) < weak_mv else 1.0)
        else:
            held = -after * FULL_V if wrong_sure and n == 2 else after * FULL_V
        de[(time >= at) & (time < at + 62.5e-12)] = -held if inverted and kind == "search" else held
    (work / "sensitivity_schedule.txt").write_text("\n".join(lines) + "\n")
    data = [" time ck y de"] + [f"{t:.9e} {a:.9e} {b:.9e} {c:.9e}" for t, a, b, c in zip(time, ck, y, de)]
    (work / "sensitivity.txt").write_text("\n".join(data) + "\n")
    return work


def thresholds_of(work):
    data = measure_char.read_real(work / "sensitivity.txt", 4)
    rows = measure_char.decisions(*data.T, measure_char.read_schedule(work / "sensitivity_schedule.txt"))
    return measure_char.latch_thresholds(rows)


def test_latch_thresholds_known_answer(tmp_path):
    after_zero, after_one = thresholds_of(sensitivity_waves(tmp_path / "a", 3.0, 1.0))
    assert after_zero == pytest.approx(3.0e-3, abs=1e-6) and after_one == pytest.approx(1.0e-3, abs=1e-6)
    # half the band, so 1 mV and not 2
    assert measure_char.sensitivity_mv(after_zero, after_one) == pytest.approx(1.0)


def test_latch_thresholds_keep_their_sides(tmp_path):
    after_zero, after_one = thresholds_of(sensitivity_waves(tmp_path / "a", -2.0, 6.0))
    assert after_zero == pytest.approx(-2.0e-3, abs=1e-6) and after_one == pytest.approx(6.0e-3, abs=1e-6)
    # a band the other way round leaves nothing to clear
    assert measure_char.sensitivity_mv(after_zero, after_one) == 0.0


def test_latch_unresolved_decisions_count_against_the_eye(tmp_path):
    # held at a fifth within 0.6 mV: after a zero the one at +0.5 mV no longer counts, after a
    # one the zero at -0.5 mV no longer counts, so the band widens by 1 mV either side
    after_zero, after_one = thresholds_of(sensitivity_waves(tmp_path / "a", 3.0, 1.0, weak_mv=0.6))
    assert after_zero == pytest.approx(4.0e-3, abs=1e-6) and after_one == pytest.approx(0.0, abs=1e-6)


def test_latch_inverted_output_fails(tmp_path):
    with pytest.raises(measure_char.MeasureError, match="fall as the level rises"):
        thresholds_of(sensitivity_waves(tmp_path / "a", 3.0, 1.0, inverted=True))


def test_latch_wrong_sure_decision_fails(tmp_path):
    with pytest.raises(measure_char.MeasureError, match="wrong sign"):
        thresholds_of(sensitivity_waves(tmp_path / "a", 3.0, 1.0, wrong_sure=True))


def test_latch_garbled_schedule_fails(tmp_path):
    work = sensitivity_waves(tmp_path / "a", 3.0, 1.0)
    path = work / "sensitivity_schedule.txt"
    path.write_text(path.read_text().replace("search", "serch", 1))
    with pytest.raises(measure_char.MeasureError, match="decision decision_ps kind after"):
        thresholds_of(work)


def test_latch_clock_missing_fails(tmp_path):
    work = sensitivity_waves(tmp_path / "a", 3.0, 1.0)
    path = work / "sensitivity.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(measure_char.MeasureError, match="rising clock crossings"):
        thresholds_of(work)


def test_latch_table(tmp_path):
    work = sensitivity_waves(tmp_path / "work", 3.0, 1.0)
    out = tmp_path / "char"
    out.mkdir()
    # 1.2 mV a trim code, so the residual offset is 0.6 mV; static threshold 0.5 mV
    trim = ["# latch trim_code threshold_mv"] + [f"data {c} {0.5 - 1.2 * c:.4f}" for c in (-32, -16, 0, 16, 31)]
    trim += [f"error {c} {-1.1 * c:.4f}" for c in (-32, 0, 31)]
    (out / "trim.txt").write_text("\n".join(trim) + "\n")
    measure_char.latch(work, out)
    lines = dict(line.split() for line in (out / "latch.txt").read_text().splitlines()[1:])
    assert float(lines["sensitivity_mv"]) == pytest.approx(1.0, abs=1e-3)
    assert float(lines["centre_from_static_mv"]) == pytest.approx(1.5, abs=1e-3)
    assert float(lines["trim_step_mv"]) == pytest.approx(1.2, abs=1e-4)
    assert float(lines["residual_offset_mv"]) == pytest.approx(0.6, abs=1e-4)
