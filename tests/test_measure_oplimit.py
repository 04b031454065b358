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
    assert figures == pytest.approx({"max_lv_v": 1.1, "max_vce_v": 1.8, "max_vbc_fwd_v": 0.2,
                                     "vbc_over_count": 0, "vbc_worst_stage_v": 0.2})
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


# FORWARD VBC BY STAGE

STAGE_CELLS = """\
.subckt latch dp ck vbn vcc vss
XQ1 qn dp ce vss npn13G2 Nx=1
XQ2 ce ck tail vss npn13G2 Nx=1
XQT tail vbn te vss npn13G2 Nx=1
XR1 vcc qn vss rppd w=1e-6 l=1e-6 m=1 b=0
XRT te vss vss rppd w=1e-6 l=0.5e-6 m=1 b=0
.ends
.subckt follower in vbn vcc vss
XQF vcc in out vss npn13G2 Nx=1
XQT out vbn te vss npn13G2 Nx=1
XRT te vss vss rppd w=1e-6 l=0.5e-6 m=1 b=0
XM1 te vbn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""

STAGE_WAVES = {
    "dp": [1.6, 1.6], "ck": [1.3, 1.3], "vbn": [0.95, 0.95], "vcc": [2.5, 2.5], "fin": [1.9, 1.9],
    "xl1.qn": [2.0, 2.0], "xl1.ce": [1.5, 1.5], "xl1.tail": [0.50, 0.40], "xl1.te": [0.1, 0.1],
    "xl2.qn": [2.0, 2.0], "xl2.ce": [1.5, 1.5], "xl2.tail": [0.52, 0.60], "xl2.te": [0.1, 0.1],
    "xf.out": [1.0, 0.6], "xf.te": [0.1, 0.1],
}


def stage_case(tmp_path, waves=STAGE_WAVES, swap=False, drop=None):
    """Two latches and a follower. Latch tails 0.55 V (xl1) and 0.43 V (xl2) forward, follower tail 0.35 V."""
    cells = tmp_path / "stages.spice"
    cells.write_text(STAGE_CELLS)
    latches = ["xl1 dp ck vbn vcc 0 latch", "xl2 dp ck vbn vcc 0 latch"]
    if swap:
        latches.reverse()
    top = tmp_path / "stages.sp"
    top.write_text("* stages\n" + "\n".join([*latches, "xf fin vbn vcc 0 follower"]) + "\n.end\n")
    names = [name for name in waves if name != drop]
    rows = [["time", *(f"v({name})" for name in names)]]
    for index, time in enumerate((0.0, 1e-9)):
        rows.append([f"{time:.8e}", *(f"{waves[name][index]:.8e}" for name in names)])
    table = tmp_path / "stages.txt"
    table.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    return cells, top, table


def test_vbc_stage_figures(tmp_path):
    cells, top, table = stage_case(tmp_path)
    figures, worsts, _ = oplimit([cells], [(top, [table])])
    assert figures["max_vbc_fwd_v"] == pytest.approx(0.55)
    assert figures["vbc_over_count"] == 2
    assert figures["vbc_worst_latch_v"] == pytest.approx(0.55)
    assert figures["vbc_worst_follower_v"] == pytest.approx(0.35)
    assert [(entry[1].name, entry[4]) for entry in worsts["vbc_over"]] == [("xl1.xqt", 1e-9), ("xl2.xqt", 0.0)]
    assert [entry[1].name for entry in worsts["vbc_stage"]] == ["xl1.xqt", "xf.xqt"]


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("first_worse", [True, False])
def test_vbc_stage_worst_in_either_order(tmp_path, swap, first_worse):
    waves = dict(STAGE_WAVES)
    if not first_worse:
        waves["xl1.tail"], waves["xl2.tail"] = STAGE_WAVES["xl2.tail"], STAGE_WAVES["xl1.tail"]
    cells, top, table = stage_case(tmp_path, waves, swap=swap)
    figures, worsts, _ = oplimit([cells], [(top, [table])])
    assert figures["vbc_worst_latch_v"] == pytest.approx(0.55)
    stage = {entry[1].cell: entry[1].name for entry in worsts["vbc_stage"]}
    assert stage["latch"] == ("xl1.xqt" if first_worse else "xl2.xqt")
    assert [entry[0] for entry in worsts["vbc_over"]] == pytest.approx([0.55, 0.43])


def test_vbc_none_over(tmp_path):
    waves = dict(STAGE_WAVES, **{"xl1.tail": [0.6, 0.6], "xl2.tail": [0.7, 0.7]})
    cells, top, table = stage_case(tmp_path, waves)
    figures, worsts, _ = oplimit([cells], [(top, [table])])
    assert figures["vbc_over_count"] == 0 and not worsts["vbc_over"]
    assert figures["vbc_worst_latch_v"] == pytest.approx(0.35)


def copy_run(tmp_path, tail):
    """A second deck that places one latch at its top level as xcopy, its tail collector at tail."""
    top = tmp_path / "copy.sp"
    top.write_text("* copy\nxcopy dp ck vbn vcc 0 latch\n.end\n")
    waves = {"dp": 1.6, "ck": 1.3, "vbn": 0.95, "vcc": 2.5,
             "xcopy.qn": 2.0, "xcopy.ce": 1.5, "xcopy.tail": tail, "xcopy.te": 0.1}
    table = tmp_path / "copy.txt"
    table.write_text(" ".join(f"v({name})" for name in waves) + "\n"
                     + " ".join(f"{value:.8e}" for value in waves.values()) + "\n")
    return top, table


@pytest.mark.parametrize("copy_worse", [True, False])
def test_alias_counts_a_device_once(tmp_path, copy_worse):
    cells, top, table = stage_case(tmp_path)
    copy_top, copy_table = copy_run(tmp_path, 0.30 if copy_worse else 0.50)
    runs = [(top, [table]), (copy_top, [copy_table])]
    figures, worsts, _ = oplimit([cells], runs)
    assert figures["vbc_over_count"] == 3
    figures, worsts, _ = oplimit([cells], runs, aliases=[("xcopy", "xl1")])
    assert figures["vbc_over_count"] == 2
    assert figures["vbc_worst_latch_v"] == pytest.approx(0.65 if copy_worse else 0.55)
    assert worsts["vbc_over"][0][1].name == "xl1.xqt"
    assert worsts["vbc_over"][0][3] == ("copy" if copy_worse else "stages")


def test_cli_bad_alias_fails(tmp_path):
    cells, top, table = stage_case(tmp_path)
    result, figures = run_cli("--netlist", cells, "--run", top, table, "--alias", "xcopy")
    assert result.returncode == 1 and not figures


def test_vbc_missing_tail_fails(tmp_path):
    cells, top, table = stage_case(tmp_path, drop="xl2.tail")
    with pytest.raises(InputError, match=r"v\(xl2\.tail\)"):
        oplimit([cells], [(top, [table])])


def test_cli_vbc_lines(tmp_path):
    cells, top, table = stage_case(tmp_path)
    report = tmp_path / "devices.txt"
    result, figures = run_cli("--netlist", cells, "--run", top, table, "--report", report)
    assert result.returncode == 0, result.stderr
    assert "vbc_over_count = 2" in result.stdout.splitlines()
    assert figures["vbc_worst_latch_v"] == pytest.approx(0.55)
    text = report.read_text()
    assert "over 0.4 V forward base-collector: 2" in text
    assert "xl2.xqt (latch)" in text and "xf.xqt (follower)" in text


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
    assert figures == pytest.approx({"max_lv_v": 1.1, "max_vce_v": 1.8, "max_vbc_fwd_v": 0.2,
                                     "vbc_over_count": 0, "vbc_worst_stage_v": 0.2})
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
