import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import InputError  # noqa: E402
from measure.oplimit import flatten, main as oplimit_main, oplimit, read_netlists  # noqa: E402
from measure_cli import run_cli as shared_run_cli  # noqa: E402

CASES = ROOT / "tests" / "cases" / "oplimit"
CELLS = CASES / "cells.spice"
TOP = CASES / "top.sp"
WAVES = CASES / "waves.txt"


def run_cli(*args, process=False):
    return shared_run_cli("measure.oplimit", oplimit_main, *args, process=process)


def edited_table(tmp_path, name, changes=None, drop=None):
    """The case table with some columns set to new values or left out."""
    lines = WAVES.read_text().splitlines()
    names = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    for column, values in (changes or {}).items():
        index = names.index(column)
        for row, value in zip(rows, values):
            row[index] = f"{value:.8e}"
    keep = [index for index, column in enumerate(names) if column != drop]
    path = tmp_path / name
    path.write_text("\n".join(" ".join(fields[i] for i in keep) for fields in [names, *rows]) + "\n")
    return path


# FLAT NAMES

def test_flat_node_names():
    devices = {device.name: device for device in flatten(*read_netlists([CELLS, TOP]))}
    assert sorted(devices) == ["xp.xa.xm1", "xp.xa.xq1", "xp.xa.xq2", "xp.xb.xm1",
                               "xp.xb.xq1", "xp.xb.xq2", "xp.xmp"]
    assert devices["xp.xa.xq1"].terminals == {"c": "xp.mid", "b": "in", "e": "xp.xa.tail"}
    assert devices["xp.xb.xq1"].terminals == {"c": "out", "b": "xp.mid", "e": "xp.xb.tail"}
    assert devices["xp.xb.xm1"].terminals == {"d": "xp.xb.tail", "g": "xp.nb", "s": None, "b": None}
    assert devices["xp.xmp"].terminals == {"d": "xp.nb", "g": "xp.nb", "s": "vdd", "b": "vdd"}
    assert devices["xp.xa.xq2"].diode and not devices["xp.xa.xq1"].diode


def test_ground_and_redefinition(tmp_path):
    extra = tmp_path / "extra.spice"
    extra.write_text(".subckt stage in out bias vcc vdd vss\nXQ9 out in 0 0 npn13G2 Nx=1\n.ends\n"
                     ".subckt tied a\nXM1 a a 0 gnd sg13_lv_nmos w=1u l=1u\n.ends\n")
    top = tmp_path / "tied.sp"
    top.write_text("* tied\nxt n1 tied\nxp in out vcc vdd 0 pair\n.end\n")
    devices = {device.name: device for device in flatten(*read_netlists([CELLS, extra, top]))}
    assert devices["xt.xm1"].terminals == {"d": "n1", "g": "n1", "s": None, "b": None}
    assert "xp.xa.xq9" not in devices and "xp.xa.xq1" in devices


# KNOWN ANSWERS

def test_case_figures():
    figures, worsts, left_out = oplimit([CELLS], [(TOP, [WAVES])])
    assert figures == pytest.approx({"max_lv_v": 1.1, "max_vce_v": 1.8, "max_vbc_fwd_v": 0.2})
    value, device, pair, label, time = worsts["max_lv_v"][0]
    assert (device.name, pair, time) == ("xp.xb.xm1", "d-s", 0.0)
    value, device, pair, label, time = worsts["max_vbc_fwd_v"][0]
    assert (device.name, pair, time) == ("xp.xa.xq1", "b-c", pytest.approx(1e-9))
    assert [entry[1].name for entry in worsts["max_vce_v"][:2]] == ["xp.xa.xq1", "xp.xb.xq1"]
    assert left_out == ["xp.xa.xq2", "xp.xb.xq2"]


def test_bench_devices_left_out(tmp_path):
    top = tmp_path / "driven.sp"
    top.write_text(TOP.read_text().replace("xp in out", "xdrive out in 0 0 sg13_lv_nmos w=1u l=1u\nxp in out"))
    figures, worsts, _ = oplimit([CELLS], [(top, [WAVES])])
    assert figures["max_lv_v"] == pytest.approx(1.1)
    assert all(entry[1].name != "xdrive" for entry in worsts["max_lv_v"])


def test_reverse_only_reads_zero(tmp_path):
    table = edited_table(tmp_path, "reverse.txt", {"v(in)": [1.0, 1.2]})
    figures, _, _ = oplimit([CELLS], [(TOP, [table])])
    assert figures["max_vbc_fwd_v"] == 0.0


@pytest.mark.parametrize("first_worse", [True, False])
def test_worst_device_in_either_order(tmp_path, first_worse):
    high, low = (1.25, 1.05) if first_worse else (1.05, 1.25)
    table = edited_table(tmp_path, "order.txt", {"v(xp.xa.tail)": [high, high], "v(xp.xb.tail)": [low, low]})
    figures, worsts, _ = oplimit([CELLS], [(TOP, [table])])
    assert figures["max_lv_v"] == pytest.approx(1.25)
    assert worsts["max_lv_v"][0][1].name == ("xp.xa.xm1" if first_worse else "xp.xb.xm1")
    assert worsts["max_lv_v"][1][0] == pytest.approx(1.05)


@pytest.mark.parametrize("first_worse", [True, False])
def test_worst_table_in_either_order(tmp_path, first_worse):
    hot = edited_table(tmp_path, "hot.txt", {"v(out)": [3.0, 2.2]})
    tables = [hot, WAVES] if first_worse else [WAVES, hot]
    figures, worsts, _ = oplimit([CELLS], [(TOP, tables)])
    assert figures["max_vce_v"] == pytest.approx(1.9)
    assert (worsts["max_vce_v"][0][1].name, worsts["max_vce_v"][0][3]) == ("xp.xb.xq1", "hot")
    assert (worsts["max_vce_v"][1][1].name, worsts["max_vce_v"][1][0]) == ("xp.xa.xq1", pytest.approx(1.8))


def test_largest_over_runs(tmp_path):
    hot = edited_table(tmp_path, "hot.txt", {"v(out)": [2.95, 2.2]})
    figures, worsts, _ = oplimit([CELLS], [(TOP, [WAVES]), (TOP, [hot])])
    assert figures["max_vce_v"] == pytest.approx(1.85)
    assert len({entry[1].name for entry in worsts["max_vce_v"]}) == len(worsts["max_vce_v"])


# BAD INPUT

def test_missing_terminal_node_fails(tmp_path):
    table = edited_table(tmp_path, "missing.txt", drop="v(xp.nb)")
    with pytest.raises(InputError, match=r"v\(xp\.nb\)"):
        oplimit([CELLS], [(TOP, [table])])


def test_garbled_table_fails():
    with pytest.raises(InputError):
        oplimit([CELLS], [(TOP, [CASES / "garbled.txt"])])


def test_wrong_port_count_fails(tmp_path):
    top = tmp_path / "short.sp"
    top.write_text("* short instance\nxp in out vcc 0 pair\n.end\n")
    with pytest.raises(InputError, match="ports"):
        oplimit([CELLS], [(top, [WAVES])])


def test_no_table_fails():
    with pytest.raises(InputError):
        oplimit([CELLS], [(TOP, [])])


# CLI

def test_cli_figures_and_report(tmp_path):
    report = tmp_path / "devices.txt"
    result, figures = run_cli("--netlist", CELLS, "--run", TOP, WAVES, "--report", report, process=True)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"max_lv_v": 1.1, "max_vce_v": 1.8, "max_vbc_fwd_v": 0.2})
    text = report.read_text()
    assert "xp.xb.xm1 (stage)" in text and "xp.xa.xq2" in text


def test_cli_nodes():
    result = subprocess.run([sys.executable, "-m", "measure.oplimit", "--nodes", "--netlist", str(CELLS),
                             "--netlist", str(TOP)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["in", "out", "vdd", "xp.mid", "xp.nb", "xp.xa.tail", "xp.xb.tail"]


def test_cli_garbled_fails():
    result, figures = run_cli("--netlist", CELLS, "--run", TOP, CASES / "garbled.txt", process=True)
    assert result.returncode == 1 and not figures
