import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import InputError, format_figure, read_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


# HEADER FORMS

def test_hash_header():
    table = read_table(CASES / "boost.txt", required=("code", "boost_db"))
    assert len(table) == 8
    assert table["boost_db"][7] == pytest.approx(10.0)


def test_wrdata_header(tmp_path):
    path = write(
        tmp_path,
        " time            v(a)            i(vcc)          v(a)-v(vcc)    \n"
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
        " 4.00000000e-13  5.00000000e-04 -5.00000000e-07 -5.00000000e-04 \n",
    )
    table = read_table(path, required=("time", "I(VCC)"))
    assert table.names == ["time", "v(a)", "i(vcc)", "v(a)-v(vcc)"]
    assert table["i(vcc)"][1] == pytest.approx(-5e-7)


def test_blank_lines_skipped(tmp_path):
    table = read_table(write(tmp_path, "# a b\n\n1 2\n\n3 4\n\n"))
    assert np.array_equal(table["b"], [2.0, 4.0])


# BAD INPUT

@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("# a b\n", "no data rows"),
        ("# a b\n1 2\n3\n", "fields"),
        ("# a b\n1 2\n3 4 5\n", "fields"),
        ("# a b\n1 x\n", "not a number"),
        ("# a b\n1 nan\n", "NaN"),
        ("# a b\n1 inf\n", "NaN"),
        ("1 2\n3 4\n", "header"),
        ("# a a\n1 2\n", "twice"),
        (" frequency v(a) v(a)\n1 2 3\n", "twice"),
    ],
)
def test_bad_table(tmp_path, text, message):
    with pytest.raises(InputError, match=message):
        read_table(write(tmp_path, text))


def test_missing_column(tmp_path):
    with pytest.raises(InputError, match="missing column gain_db"):
        read_table(write(tmp_path, "# att code\n0 1\n"), required=("att", "code", "gain_db"))


def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


def test_integer_column(tmp_path):
    table = read_table(write(tmp_path, "# code\n1\n2.5\n"))
    with pytest.raises(InputError, match="non-integer"):
        table.integers("code")


def test_figure_format():
    assert format_figure("codes", 64) == "codes = 64"
    assert format_figure("freq_hz", 8e9) == "freq_hz = 8e+09"
    assert format_figure("step_mv", 1.25) == "step_mv = 1.25"
    with pytest.raises(InputError):
        format_figure("bad", float("nan"))
