import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import InputError  # noqa: E402
from model.characterisation import HEADERS, load  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_synthetic"


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "char"
    shutil.copytree(CASE, folder, ignore=shutil.ignore_patterns("*.py", "__pycache__"))
    return folder


def edit(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def test_synthetic_case_loads():
    char = load(CASE)
    assert char.freq.size == 100 and char.freq[0] == pytest.approx(400e6)
    assert char.vga.shape == (2, 64, 100) and char.ctle.shape == (8, 100) and char.zin.shape == (2, 100)
    assert char.ref == (32, 0, 3)
    assert char.h1_mv.at(12) == pytest.approx(36.0)
    assert char.trim_mv["error"].at(-32) == pytest.approx(-0.3 + 35.2)
    assert char.ampm_ps == pytest.approx(3.0)
    assert char.delays["clock_delay_ps"] == pytest.approx(35.0)
    # the two sweeps meet at the reference codes
    assert np.allclose(char.vga[0, 32], char.ctle[3], rtol=1e-5)


@pytest.mark.parametrize("name", sorted(HEADERS))
def test_missing_file_fails(case, name):
    (case / name).unlink()
    with pytest.raises(InputError, match=name):
        load(case)


@pytest.mark.parametrize("name", sorted(HEADERS))
def test_wrong_header_fails(case, name):
    edit(case / name, lambda lines: ["# something else"] + lines[1:])
    with pytest.raises(InputError, match=f"{name}:1: header"):
        load(case)


def test_swapped_code_columns_fail(case):
    def swap(lines):
        out = lines[:2]
        for line in lines[2:]:
            att, code, *rest = line.split()
            out.append(" ".join([code, att, *rest]))
        return out
    edit(case / "frontend_vga.txt", swap)
    with pytest.raises(InputError, match="frontend_vga.txt"):
        load(case)


def test_swapped_frequency_column_fails(case):
    def swap(lines):
        out = lines[:2]
        for line in lines[2:]:
            freq, re, im = line.split()
            out.append(" ".join([re, freq, im]))
        return out
    edit(case / "summer.txt", swap)
    with pytest.raises(InputError, match="summer.txt:3: frequency"):
        load(case)


def test_garbled_number_names_the_line(case):
    edit(case / "zin.txt", lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:])
    with pytest.raises(InputError, match="zin.txt:6"):
        load(case)


def test_short_row_names_the_line(case):
    edit(case / "frontend_ctle.txt", lambda lines: lines[:3] + [" ".join(lines[3].split()[:-1])] + lines[4:])
    with pytest.raises(InputError, match="frontend_ctle.txt:4: 3 columns"):
        load(case)


def test_missing_code_fails(case):
    edit(case / "clocked_dlev.txt", lambda lines: [line for line in lines if not line.startswith("63 ")])
    with pytest.raises(InputError, match="clocked_dlev.txt: no code 63"):
        load(case)


def test_clocked_table_needs_three_codes(case):
    edit(case / "clocked_dlev.txt", lambda lines: [line for line in lines if line.split()[0] not in ("16", "32", "48")])
    with pytest.raises(InputError, match="clocked_dlev.txt: 2 codes"):
        load(case)


def test_clocked_table_interpolates():
    char = load(CASE)
    assert char.dlev_mv.at(24) == pytest.approx(1.0 + 1.2 * 24)
    assert char.latch["sensitivity_mv"] == pytest.approx(1.5) and char.latch["residual_offset_mv"] == pytest.approx(0.5)


def test_negative_sensitivity_fails(case):
    edit(case / "latch.txt", lambda lines: [line.replace("sensitivity_mv 1.5", "sensitivity_mv -1.5") for line in lines])
    with pytest.raises(InputError, match="sensitivity_mv -1.5 is negative"):
        load(case)


def test_missing_vga_code_fails(case):
    edit(case / "frontend_vga.txt", lambda lines: [line for line in lines if not line.startswith("1 17 ")])
    with pytest.raises(InputError, match="att 1 vga_code 17"):
        load(case)


def test_missing_frequency_point_fails(case):
    edit(case / "zin.txt", lambda lines: lines[:10] + lines[11:])
    with pytest.raises(InputError, match="zin.txt"):
        load(case)


def test_missing_key_fails(case):
    edit(case / "delays.txt", lambda lines: [line for line in lines if "aperture" not in line])
    with pytest.raises(InputError, match="latch_aperture_ps"):
        load(case)


def test_falling_h1_fails(case):
    edit(case / "h1.txt", lambda lines: lines[:2] + [f"{line.split()[0]} {-float(line.split()[1])}" for line in lines[2:]])
    with pytest.raises(InputError, match="h1.txt"):
        load(case)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(InputError, match="no characterisation folder"):
        load(tmp_path / "nothing")


def test_case_matches_its_generator(tmp_path):
    subprocess.run([sys.executable, str(CASE / "generate.py"), "--out", str(tmp_path)], check=True, capture_output=True)
    for name in HEADERS:
        assert (CASE / name).read_text() == (tmp_path / name).read_text(), f"{name} differs from generate.py"
