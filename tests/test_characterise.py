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

def dfe_folder(tmp_path, dlev_mv_per_code=1.0, trim_mv_per_code=-1.2, h1_mv_per_code=4.0, decision=0.3):
    """A synthetic transient: each threshold ramp sweeps y over +-150 mV, alternately up and
    down, and the latch output is 2 (y - threshold); each h1 hold ends at its settled level."""
    work = tmp_path / "work"
    work.mkdir(exist_ok=True)
    segments, rows = [], []
    time, number = 0.0, 0
    for kind, codes in (("dlev", [0, 8, 63]), ("trim", [-32, 0, 31])):
        for code in codes:
            number += 1
            segments.append(f"{number} {kind} {code}")
            y = np.linspace(-0.15, 0.15, 61)
            if number % 2 == 0:
                y = y[::-1]
            data_threshold = trim_mv_per_code * code * 1e-3 if kind == "trim" else 0.0
            error_threshold = dlev_mv_per_code * code * 1e-3 if kind == "dlev" else data_threshold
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
    header, dlev = table(out / "dlev.txt")
    assert header == "# dlev_code threshold_mv"
    assert np.allclose(dlev, [[0, 0], [8, 8], [63, 63]], atol=1e-3)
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
    work, out = dfe_folder(tmp_path, dlev_mv_per_code=3.0)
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
    assert counts == {"thresholds": 28, "h1": 10}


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
