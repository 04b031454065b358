import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import InputError  # noqa: E402
from model.defaults import NAMES, PACKAGE, read  # noqa: E402

CASE = ROOT / "tests" / "cases" / "rx_ctrl_pkg" / "defaults.sv"


def edited(tmp_path, change):
    path = tmp_path / "rx_ctrl_pkg.sv"
    path.write_text("\n".join(change(CASE.read_text().splitlines())) + "\n")
    return path


def test_case_file_values():
    values = read(CASE)
    assert set(values) == set(NAMES)
    assert values["DLEV_TARGET"] == 40 and values["ATT_FLOOR"] == 11
    assert values["PICK_THRESHOLD_0"] == -28 and values["TIMEOUT_5"] == 102
    assert values["JUMP_TO_ATT0"] == 17 and values["JUMP_TO_ATT1"] == 52


def test_package_of_the_rtl_reads():
    values = read(PACKAGE)
    assert set(NAMES) <= set(values)
    assert 0 <= values["DLEV_TARGET"] <= 63 and 0 <= values["ATT_FLOOR"] <= 63


def test_garbled_line_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [line.replace("= 13;", "= 13") for line in lines])
    with pytest.raises(InputError, match=r"rx_ctrl_pkg.sv:\d+"):
        read(path)


def test_hexadecimal_value_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [line.replace("= 1000;", "= 'h3e8;") for line in lines])
    with pytest.raises(InputError, match="localparam int NAME = VALUE"):
        read(path)


def test_missing_name_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [line for line in lines if "ATT_FLOOR" not in line])
    with pytest.raises(InputError, match="no ATT_FLOOR"):
        read(path)


def test_name_given_twice_fails(tmp_path):
    path = edited(tmp_path, lambda lines: lines[:-1] + ["  localparam int VGA_START = 31;", lines[-1]])
    with pytest.raises(InputError, match="VGA_START given twice"):
        read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        read(tmp_path / "none.sv")
