import numpy as np
import pytest

from lane.waves import decimate, main, merge, pwl_source
from measure import InputError, read_table


def _edges(t):
    """A 1.2 V square wave with 30 ps edges every 250 ps, on a 1 ps grid."""
    phase = np.mod(t, 500e-12)
    rise = np.clip(phase / 30e-12, 0, 1)
    fall = np.clip((phase - 250e-12) / 30e-12, 0, 1)
    return 1.2 * (rise - fall)


# DECIMATION

def test_decimate_keeps_the_corners_within_tolerance():
    t = np.arange(0, 2001) * 1e-12
    v = _edges(t)
    kept = decimate(t, v, 1e-3)
    assert kept[0] == 0 and kept[-1] == len(t) - 1
    assert np.max(np.abs(np.interp(t, t[kept], v[kept]) - v)) <= 1e-3
    # four corners an edge, eight edges, and the two ends
    assert len(kept) <= 40
    for corner in (0, 30, 250, 280, 500, 530):
        assert corner in kept


def test_decimate_follows_a_smooth_wave_within_tolerance():
    t = np.linspace(0, 1e-9, 5001)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * 2e9 * t)
    for tolerance in (1e-3, 1e-2):
        kept = decimate(t, v, tolerance)
        assert np.max(np.abs(np.interp(t, t[kept], v[kept]) - v)) <= tolerance
    assert len(decimate(t, v, 1e-2)) < len(decimate(t, v, 1e-3)) < 200


def test_decimate_refuses_bad_input():
    t = np.arange(10) * 1e-12
    with pytest.raises(InputError):
        decimate(t[::-1], t, 1e-3)
    with pytest.raises(InputError):
        decimate(t, t[:5], 1e-3)
    with pytest.raises(InputError):
        decimate(t, t, 0.0)


def test_pwl_source_text():
    t = np.arange(0, 601) * 1e-12
    text, count = pwl_source("vb0", "b0", t, _edges(t), 1e-3)
    assert text.startswith("vb0 b0 0 pwl(")
    assert text.rstrip().endswith(")")
    numbers = [float(word) for line in text.splitlines()[1:-1] for word in line[1:].split()]
    assert len(numbers) == 2 * count
    times = numbers[0::2]
    assert times == sorted(times) and times[0] == 0.0 and times[-1] == pytest.approx(600e-12)


# MERGE

def _write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return read_table(path)


def test_merge_takes_every_point_and_sums_the_shared_supply(tmp_path):
    first = _write(tmp_path / "a.txt", ["time", "v(b0)", "i(vdd)"],
                   [[0, 0, 1e-3], [1e-12, 1, 2e-3], [3e-12, 1, 2e-3], [4e-12, 0, 1e-3]])
    second = _write(tmp_path / "b.txt", ["time", "v(q0)", "i(vdd)"],
                    [[0, 0, 4e-3], [2e-12, 1.2, 8e-3], [4e-12, 0, 4e-3]])
    names, rows = merge(first, second, ["i(vdd)"])
    assert names == ["time", "v(b0)", "i(vdd)", "v(q0)"]
    assert np.allclose(rows[:, 0], [0, 1e-12, 2e-12, 3e-12, 4e-12])
    assert np.allclose(rows[:, 1], [0, 1, 1, 1, 0])
    assert np.allclose(rows[:, 3], [0, 0.6, 1.2, 0.6, 0])
    # 1 + 4, 2 + 6, 2 + 8, 2 + 6, 1 + 4 mA
    assert np.allclose(rows[:, 2], [5e-3, 8e-3, 10e-3, 8e-3, 5e-3])
    # the order of the decks changes only the order of the columns
    names, rows_swapped = merge(second, first, ["i(vdd)"])
    assert names == ["time", "v(q0)", "i(vdd)", "v(b0)"]
    assert np.allclose(rows_swapped[:, 2], rows[:, 2])


def test_merge_refuses_a_shared_column_not_summed(tmp_path):
    first = _write(tmp_path / "a.txt", ["time", "i(vdd)"], [[0, 1], [1e-12, 1]])
    second = _write(tmp_path / "b.txt", ["time", "i(vdd)"], [[0, 1], [1e-12, 1]])
    with pytest.raises(InputError):
        merge(first, second)


def test_merge_refuses_decks_of_different_length(tmp_path):
    first = _write(tmp_path / "a.txt", ["time", "v(b0)"], [[0, 1], [2e-12, 1]])
    second = _write(tmp_path / "b.txt", ["time", "v(q0)"], [[0, 1], [1e-12, 1]])
    with pytest.raises(InputError):
        merge(first, second)


# COMMAND LINE

def test_command_line_writes_sources_and_fails_on_a_missing_net(tmp_path, capsys):
    t = np.arange(0, 601) * 1e-12
    wave = tmp_path / "wave.txt"
    _write(wave, ["time", "v(b0)", "v(ck2)"], np.column_stack([t, _edges(t), _edges(t + 100e-12)]))
    out = tmp_path / "sources.spice"
    assert main(["sources", "--wave", str(wave), "--nets", "b0,ck2", "--out", str(out)]) == 0
    text = out.read_text()
    assert "vb0 b0 0 pwl(" in text and "vck2 ck2 0 pwl(" in text
    assert main(["sources", "--wave", str(wave), "--nets", "b0,err_e", "--out", str(out)]) == 1
    assert "err_e" in capsys.readouterr().err


def test_command_line_fails_on_a_garbled_table(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text("time v(b0)\n0 0\n1e-12 garbled\n")
    other = tmp_path / "other.txt"
    other.write_text("time v(q0)\n0 0\n1e-12 1\n")
    assert main(["merge", "--first", str(wave), "--second", str(other), "--out", str(tmp_path / "m.txt")]) == 1


def test_merge_takes_decks_whose_first_points_differ(tmp_path):
    first = _write(tmp_path / "a.txt", ["time", "v(b0)"], [[1e-14, 0], [2e-12, 1]])
    second = _write(tmp_path / "b.txt", ["time", "v(q0)"], [[1e-16, 0], [1e-12, 1], [2e-12, 1]])
    names, rows = merge(first, second)
    assert np.allclose(rows[:, 0], [1e-16, 1e-14, 1e-12, 2e-12])
    # each deck holds its first value before its first point
    assert np.allclose(rows[:, 1], [0, 0, np.interp(1e-12, [1e-14, 2e-12], [0, 1]), 1])
