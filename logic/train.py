import argparse
import os
import sys
from pathlib import Path

import cocotb

import logic
from logic import FAIL, READY, Bench, link_for
from model.decide import Latches

CODE_NAMES = ("vga_code", "att", "ctle_code", "h1_code", "trim_de", "trim_do", "trim_ee", "trim_eo", "dlev_code")
TRACE_NAMES = ("cycle", "state", "vga_code", "att", "ctle_code", "h1_code", "dlev_code", "mute", "railed")
LIMIT = 70000  # cycles
TRACE_TAIL = 250  # cycles traced after the end, so the last state shows


# COCOTB TEST

@cocotb.test()
async def train(dut):
    channel = os.environ["LOGIC_TRAIN_CHANNEL"]
    swing = float(os.environ["LOGIC_TRAIN_SWING"])
    seed = int(os.environ.get("LOGIC_TRAIN_SEED", "1"))
    trace_path = os.environ.get("LOGIC_TRACE")

    # The transistor lane at a corner has no mismatch, so the latches get none either.
    link = link_for(channel, swing)
    bench = Bench(dut, Latches(link, seed=seed), trace=[] if trace_path else None)
    await bench.start()
    spent = await bench.run_until((READY, FAIL), LIMIT)

    values = bench.codes().as_dict()
    status = bench.status()
    values.update(state=logic.STATES.index(status["state"]), status=status["status"],
                  cycles=spent if spent is not None else -1)
    lines = [f"{name} {values[name]}" for name in CODE_NAMES + ("state", "status", "cycles")]
    Path(os.environ["LOGIC_TRAIN_OUT"]).write_text("\n".join(lines) + "\n")
    if trace_path:
        await bench.cycles(TRACE_TAIL)
        rows = [" ".join(str(row[name]) for name in TRACE_NAMES) for row in bench.trace]
        Path(trace_path).write_text("# " + " ".join(TRACE_NAMES) + "\n" + "\n".join(rows) + "\n")


# COMMAND LINE

def read_values(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, value = line.split()
        values[name] = int(value)
    return values


def run(char, channel, swing, out, trace=None, seed=1, work=None):
    from logic.run import check_char, simulate

    out = Path(out).resolve()
    work = Path(work) if work else out.parent / f"{out.stem}_sim"
    check_char(char)
    partial = out.with_suffix(out.suffix + ".partial")
    if partial.exists():
        partial.unlink()
    env = {
        "LOGIC_CHAR": str(Path(char).resolve()), "LOGIC_TRAIN_CHANNEL": channel,
        "LOGIC_TRAIN_SWING": str(swing), "LOGIC_TRAIN_SEED": str(seed), "LOGIC_TRAIN_OUT": str(partial),
    }
    if trace:
        env["LOGIC_TRACE"] = str(Path(trace).resolve())
    results = simulate("logic.train", work, env)
    from logic.run import xml_cases

    if not partial.is_file() or xml_cases(results).get("train", True):
        raise RuntimeError(f"the training run stopped without its codes (see {work / 'sim.log'})")
    values = read_values(partial)
    return partial, values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m logic.train",
                                     description="Train rx_ctrl on the model and write the codes it settles on.")
    parser.add_argument("--char", required=True, help="characterisation folder")
    parser.add_argument("--channel", choices=("long", "short"), default="long")
    parser.add_argument("--swing", type=float, default=800.0, help="source swing in mVppd")
    parser.add_argument("--out", required=True, help="codes file to write")
    parser.add_argument("--trace", help="per-cycle trace file to write")
    parser.add_argument("--seed", type=int, default=1, help="noise seed")
    parser.add_argument("--work", help="simulation folder (default beside --out)")
    args = parser.parse_args(argv)

    try:
        partial, values = run(args.char, args.channel, args.swing, args.out, args.trace, args.seed, args.work)
    except Exception as error:  # a training that cannot run is a failed training
        print(f"logic.train: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value}")
    if values["state"] != READY:
        print(f"logic.train: ended in {logic.STATES[values['state']]} with status {values['status']}, "
              f"not READY; no codes written to {args.out}", file=sys.stderr)
        return 1
    partial.replace(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
