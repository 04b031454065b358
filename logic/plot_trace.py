import argparse
import sys
from pathlib import Path

import numpy as np

from logic import CLK_NS, STATES

ROOT = Path(__file__).resolve().parents[1]
PANELS = (("vga_code", "VGA code"), ("att", "att"), ("h1_code", "h1 code"), ("state", "state"))


def read_trace(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise ValueError(f"{path}: no header line")
    names = lines[0][2:].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: empty or short rows")
    data = np.array(rows, dtype=float)
    return {name: data[:, index] for index, name in enumerate(names)}


def plot(trace, out, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = trace["cycle"] * CLK_NS * 1e-3
    figure, axes = plt.subplots(len(PANELS), 1, sharex=True, figsize=(6.4, 5.6), dpi=90)
    for axis, (name, label) in zip(axes, PANELS):
        axis.step(time_us, trace[name], where="post", linewidth=0.9)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[1].set_yticks((0, 1))
    axes[-1].set_yticks(range(len(STATES)))
    axes[-1].set_yticklabels(STATES, fontsize=7)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m logic.plot_trace",
                                     description="Training trace of rx_ctrl on the model, long channel at 800 mVppd.")
    parser.add_argument("--char", required=True, help="characterisation folder")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "training_trace.png"))
    parser.add_argument("--work", default=str(ROOT / "build" / "logic" / "trace"))
    args = parser.parse_args(argv)

    from logic.train import run

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    trace_path = work / "trace.txt"
    try:
        _, values = run(args.char, "long", 800, work / "codes.txt", trace=trace_path, work=work / "sim")
        trace = read_trace(trace_path)
    except Exception as error:  # no trace, no plot
        print(f"logic.plot_trace: {error}", file=sys.stderr)
        return 2
    corner = "?"
    info = Path(args.char) / "char_info.txt"
    for line in info.read_text().splitlines():
        if line.startswith("corner "):
            corner = line.split()[1]
    plot(trace, args.out, f"rx_ctrl on the model, long channel, 800 mVppd, {corner} characterisation\n"
                          f"{STATES[values['state']]} after {values['cycles']} cycles")
    print(f"trace = {trace_path}")
    print(f"plot = {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
