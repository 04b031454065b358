import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.characterisation import load  # noqa: E402
from model.run import ctle_figures  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_synthetic"
spec = importlib.util.spec_from_file_location("generate", CASE / "generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)


def run(*args):
    return subprocess.run([sys.executable, "-m", "model.run", *args], cwd=ROOT, capture_output=True, text=True)


def parse(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    # the long channel needs a period of several ns, so a finer grid than the committed case
    folder = generate.write_case(tmp_path_factory.mktemp("fine"), step=100e6)
    result = run("--char", str(folder))
    assert result.returncode == 0, result.stderr
    return parse(result.stdout)


def test_figures_are_printed(figures):
    for name in ("eye_width_ui", "eye_height_mv", "short_eye_width_ui", "short_eye_height_mv", "main_cursor_spread_db",
                 "ampm_ps", "ctle_nonmonotonic_steps", "dlev_slope_mv_per_code", "cases_beyond_range"):
        assert name in figures
    for channel in ("long", "short"):
        for name in ("vga_code", "att", "ctle_code", "h1_code"):
            assert f"{name}_{channel}" in figures
    assert 0 < figures["eye_width_ui"] < figures["short_eye_width_ui"] <= 1
    assert figures["ctle_code_long"] > figures["ctle_code_short"]
    assert figures["ampm_ps"] == pytest.approx(3.0)
    assert figures["cases_beyond_range"] == 0


def test_target_is_the_clocked_threshold_of_dlev_target(figures):
    # rx_ctrl's DLEV_TARGET on the clocked table (1 + 1.2 code mV), less code 0
    from model.defaults import read
    code = read()["DLEV_TARGET"]
    assert figures["dlev_code"] == code
    assert figures["agc_target_long_mv"] == pytest.approx(1.2 * code)
    assert figures["main_cursor_long_mv"] == pytest.approx(1.2 * code, rel=0.03)
    assert figures["dlev_slope_mv_per_code"] == pytest.approx(1.2)


def test_short_channel_keeps_off_the_input_pair_below_the_floor(figures):
    from model.defaults import read
    assert figures["att_short"] == 1 or figures["vga_code_short"] >= read()["ATT_FLOOR"]


def test_latch_takes_its_share_of_the_height(tmp_path):
    # 1.5 mV sensitivity and 0.5 mV offset take 4 mV off the height; without them it is 4 mV more
    folder = generate.write_case(tmp_path / "with", step=100e6)
    bare = generate.write_case(tmp_path / "bare", step=100e6)
    (bare / "latch.txt").write_text("# key value\nsensitivity_mv 0\ntrim_step_mv 0\nresidual_offset_mv 0\n")
    with_latch = parse(run("--char", str(folder)).stdout)
    without = parse(run("--char", str(bare)).stdout)
    assert without["short_eye_height_mv"] - with_latch["short_eye_height_mv"] == pytest.approx(4.0, abs=0.05)
    assert with_latch["short_eye_width_ui"] < without["short_eye_width_ui"]


def test_swing_beyond_the_characterisation_is_reported_not_computed():
    result = run("--char", str(CASE), "--swing", "1500")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert "eye_width_ui" not in values and "short_eye_width_ui" not in values
    assert values["cases_beyond_range"] == 2
    assert "beyond the characterised range" in result.stderr and "1500 mVppd" in result.stderr


def test_boost_known_answer(figures):
    freq = np.array([100e6, 8e9])
    response = np.abs(generate.vga_response(freq, 32, 0)[None, :] * np.array([generate.ctle_response(freq, c) for c in range(8)]))
    for code in range(8):
        assert figures[f"ctle_boost_db_{code}"] == pytest.approx(20 * np.log10(response[code, 1] / response[code, 0]), abs=0.01)
    assert figures["ctle_nonmonotonic_steps"] == 0


def test_spread_covers_swing(figures):
    # 200 to 1000 mVppd alone is 14 dB
    assert figures["main_cursor_spread_db"] > 20 * np.log10(5)


def test_flat_ctle_code_is_counted(tmp_path):
    def ctle(freq, code):
        return generate.ctle_response(freq, 2 if code == 5 else code)
    figures = ctle_figures(load(generate.write_case(tmp_path, ctle=ctle)))
    assert figures["ctle_nonmonotonic_steps"] == 1


def test_missing_folder_fails(tmp_path):
    result = run("--char", str(tmp_path / "nothing"))
    assert result.returncode != 0 and "no characterisation folder" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    folder = generate.write_case(tmp_path)
    text = (folder / "summer.txt").read_text().splitlines()
    text[7] = text[7] + " 1.0"
    (folder / "summer.txt").write_text("\n".join(text) + "\n")
    result = run("--char", str(folder))
    assert result.returncode != 0 and "summer.txt:8" in result.stderr


def test_plots_are_small(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.plot", "--char", str(CASE), "--channel", "short", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("model_eye_short_tt.png", "model_bathtub_short_tt.png"):
        assert 0 < (tmp_path / name).stat().st_size < 150e3


def test_plot_without_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.plot", "--char", str(tmp_path / "nothing"), "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "no characterisation folder" in result.stderr
    assert not list(tmp_path.glob("*.png"))
