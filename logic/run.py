import argparse
import json
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "rx_ctrl_pkg.sv", ROOT / "rtl" / "rx_ctrl.sv"]
TOPLEVEL = "rx_ctrl"


class RunError(RuntimeError):
    pass


# BUILD AND SIMULATE

def check_char(folder):
    from model.characterisation import load

    if not Path(folder).is_dir():
        raise RunError(f"no characterisation folder at {folder}")
    load(folder)


def simulate(test_module, out, env, testcase=None):
    """Build rx_ctrl with Icarus and run one cocotb test module; return the results XML."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RunError("iverilog or vvp is not on the PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise RunError(f"cocotb is not installed ({error})") from None
    for source in SOURCES:
        if not source.is_file():
            raise RunError(f"no RTL at {source}")

    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(
        sources=SOURCES, hdl_toplevel=TOPLEVEL, build_args=["-g2012"], build_dir=out / "sim_build",
        timescale=("1ns", "1ps"), always=True, log_file=out / "build.log",
    )
    results = out / "results.xml"
    if results.exists():
        results.unlink()
    env = {"PYTHONPATH": str(ROOT), **env}
    runner.test(
        test_module=test_module, hdl_toplevel=TOPLEVEL, testcase=testcase, build_dir=out / "sim_build",
        test_dir=out, results_xml=str(results), extra_env=env, seed=1, log_file=out / "sim.log",
    )
    if not results.is_file():
        raise RunError(f"the simulation wrote no results (see {out / 'sim.log'})")
    return results


def xml_cases(results):
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError as error:
        raise RunError(f"{results}: {error}") from None
    cases = {}
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases[case.get("name")] = failed
    return cases


def read_records(path):
    records = {}
    if not Path(path).is_file():
        return records
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            records[entry["case"]] = entry
        except (ValueError, KeyError, TypeError):
            raise RunError(f"{path}:{number}: garbled result line") from None
    return records


def describe(figures):
    return " ".join(f"{name}={value}".replace(" ", "") for name, value in figures.items())


# PARTS
# The cases run in PARTS cocotb simulations side by side, each with its own build, because
# every case starts from reset and takes its own seeds.
PARTS = 4


def run_part(out, char, names):
    out.mkdir(parents=True, exist_ok=True)
    record_path = out / "cases.jsonl"
    if record_path.exists():
        record_path.unlink()
    env = {"LOGIC_CHAR": str(Path(char).resolve()), "LOGIC_RESULTS": str(record_path)}
    ran = xml_cases(simulate("logic.test_rx_ctrl", out, env, testcase=names))
    lost = [name for name in names if name not in ran]
    if lost:
        raise RunError(f"the simulation ended before case {' '.join(lost)} (see {out / 'sim.log'})")
    return ran, read_records(record_path)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m logic.run",
                                     description="rx_ctrl closed around the model in cocotb on Icarus.")
    parser.add_argument("--char", required=True, help="characterisation folder")
    parser.add_argument("--out", default=str(ROOT / "build" / "logic" / "bench"))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args(argv)

    try:
        from logic.test_rx_ctrl import CASES

        check_char(args.char)
        names = args.case or list(CASES)
        unknown = [name for name in names if name not in CASES]
        if unknown:
            raise RunError(f"unknown case {' '.join(unknown)}")
        out = Path(args.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        groups = [names[index::PARTS] for index in range(min(PARTS, len(names)))]
        with ThreadPoolExecutor(max_workers=len(groups)) as pool:
            parts = list(pool.map(lambda item: run_part(out / f"part{item[0]}", args.char, item[1]), enumerate(groups)))
        ran, records = {}, {}
        for part_ran, part_records in parts:
            ran.update(part_ran)
            records.update(part_records)
    except Exception as error:  # anything that stops the bench is a failure to run
        print(f"logic.run: {error}", file=sys.stderr)
        return 2

    failures = 0
    for name in names:
        entry = records.get(name)
        if entry is None:
            print(f"case {name}: FAIL no result, see the sim.log files in {out}")
            failures += 1
            continue
        passed = entry["passed"] and not ran[name]
        failures += not passed
        print(f"case {name}: {'pass' if passed else 'FAIL'} {describe(entry['figures'])}")
    print(f"cases = {len(names)}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
