import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "rx_ctrl_pkg.sv", ROOT / "rtl" / "rx_ctrl.sv", ROOT / "tests" / "cases" / "rx_ctrl_checker_tb.sv"]
ZERO_RUN = "prbs_zero_run[j] = prbs_stream[j + 7 -: 7] == 7'd0;"


def run_checker(sources, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is needed for the checker test")
    image = folder / "checker.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "rx_ctrl_checker_tb", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = int(value)
    assert len(figures) == 16, run.stdout
    return figures


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run_checker(SOURCES, tmp_path_factory.mktemp("checker"))


def test_zeros_from_reset_never_lock(figures):
    assert figures["zeros_lock_cycles"] == 0
    assert figures["zeros_errors"] == 0


def test_prbs7_locks_without_errors(figures):
    assert figures["prbs_lock_rises"] == 1
    assert figures["prbs_lock"] == 1
    assert figures["prbs_errors"] == 0
    assert figures["prbs_lock_cycles"] >= 90


def test_one_wrong_bit_is_three_mismatches(figures):
    assert figures["flip_lock_cycles"] == 100
    assert figures["flip_errors"] == 3


def test_lost_signal_drops_the_lock_and_counts(figures):
    assert figures["lost_lock"] == 0
    assert figures["lost_lock_rises"] == 0
    assert figures["lost_lock_cycles"] <= 1
    # every bit of the first word of zeros from its seventh on ends a run of seven zeros
    assert figures["lost_errors"] - figures["flip_errors"] >= 58


def test_checker_without_the_zero_rule_is_caught(tmp_path):
    rtl = (ROOT / "rtl" / "rx_ctrl.sv").read_text()
    assert ZERO_RUN in rtl
    broken = tmp_path / "rx_ctrl.sv"
    broken.write_text(rtl.replace(ZERO_RUN, "prbs_zero_run[j] = 1'b0;"))
    figures = run_checker([SOURCES[0], broken, SOURCES[2]], tmp_path)
    assert figures["zeros_lock_cycles"] > 0
    assert figures["lost_lock"] == 1


def test_missing_package_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_checker(SOURCES[1:], tmp_path)
