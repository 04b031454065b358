import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT_FILES = ["rtl/rx_ctrl_pkg.sv", "rtl/rx_ctrl.sv", "logic/reset.tcl", "logic/reset_tb.sv"]

# h1_code (5 bits) and its field in the codes register read back through reg_rdata (5 bits)
NO_RESET_UNKNOWN = 10

def project_copy(tmp_path):
    copy = tmp_path / "project"
    for name in SCRIPT_FILES:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    return copy


def run_reset(root, tmp_path, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    if path is not None:
        env["PATH"] = path
    return subprocess.run(["tclsh", str(root / "logic" / "reset.tcl")], capture_output=True, text=True,
                          env=env, cwd=root)


def unknown_outputs(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    assert len(lines) == 1, result.stdout
    return int(lines[0].split("=")[1])


@pytest.fixture(scope="module", autouse=True)
def tools():
    for tool in ("tclsh", "iverilog", "vvp", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is needed for the reset test")


def test_real_rtl_has_no_unknown_output(tmp_path):
    assert unknown_outputs(run_reset(ROOT, tmp_path)) == 0


def test_register_left_out_of_reset_is_counted(tmp_path):
    copy = project_copy(tmp_path)
    patch = ROOT / "tests" / "faults" / "rx_ctrl_no_reset.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    assert unknown_outputs(run_reset(copy, tmp_path)) == NO_RESET_UNKNOWN


def test_missing_rtl_fails(tmp_path):
    copy = project_copy(tmp_path)
    (copy / "rtl" / "rx_ctrl.sv").unlink()
    result = run_reset(copy, tmp_path)
    assert result.returncode != 0
    assert "rx_ctrl.sv" in result.stderr


def test_missing_package_fails(tmp_path):
    copy = project_copy(tmp_path)
    (copy / "rtl" / "rx_ctrl_pkg.sv").unlink()
    result = run_reset(copy, tmp_path)
    assert result.returncode != 0
    assert "rx_ctrl_pkg.sv" in result.stderr


def test_garbled_rtl_fails(tmp_path):
    copy = project_copy(tmp_path)
    rtl = copy / "rtl" / "rx_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "endmodul"))
    result = run_reset(copy, tmp_path)
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr


def test_missing_count_line_fails(tmp_path):
    copy = project_copy(tmp_path)
    bench = copy / "logic" / "reset_tb.sv"
    bench.write_text(bench.read_text().replace('"unknown_outputs = %0d"', '"unknown outputs %0d"'))
    result = run_reset(copy, tmp_path)
    assert result.returncode != 0
    assert "unknown_outputs" in result.stderr


def test_missing_simulator_fails(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    os.symlink(shutil.which("tclsh"), tools / "tclsh")
    result = run_reset(ROOT, tmp_path, path=str(tools))
    assert result.returncode != 0
    assert "iverilog" in result.stderr
