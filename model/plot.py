import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import InputError  # noqa: E402
from .bathtub import bathtub  # noqa: E402
from .characterisation import load  # noqa: E402
from .pulse import Link  # noqa: E402

LEVELS = (-15, -12, -9, -6, -3)
FLOOR = 1e-18


def eye_plot(eye, codes, title, path):
    phase_ui = (eye.phase_s - eye.centre_s) / eye.ui
    voltage_mv = eye.voltage_v * 1e3
    log_ber = np.log10(np.clip(eye.ber_map(), FLOOR, None))
    keep = np.any(log_ber < -2, axis=0)
    span = max(np.abs(voltage_mv[keep]).max(), 1.0) if keep.any() else np.abs(voltage_mv).max()
    rows = np.abs(voltage_mv) <= 1.1 * span

    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    filled = ax.contourf(phase_ui, voltage_mv[rows], log_ber[:, rows].T, levels=np.arange(-18, 0.5, 1.5), cmap="viridis")
    lines = ax.contour(phase_ui, voltage_mv[rows], log_ber[:, rows].T, levels=LEVELS, colors="white", linewidths=0.8)
    ax.clabel(lines, fmt="%d", fontsize=7)
    fig.colorbar(filled, ax=ax, label="log10 BER")
    ax.set_xlabel("phase from the eye centre (UI)")
    ax.set_ylabel("summer output (mV)")
    ax.set_title(f"{title}\nvga {codes['vga']} att {codes['att']} ctle {codes['ctle']} h1 {codes['h1']}: "
                 f"{eye.height_mv:.1f} mV, {eye.width_ui:.3f} UI at 1e-12", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def bathtub_plot(eye, title, path):
    phase_ui, ber = bathtub(eye)
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    ax.semilogy(phase_ui, np.clip(ber, FLOOR, None), color="C0")
    ax.axhline(eye.ber, color="grey", linestyle="--", linewidth=0.8)
    ax.set_ylim(FLOOR, 1)
    ax.set_xlabel("phase from the eye centre (UI)")
    ax.set_ylabel("BER")
    ax.set_title(f"{title}: {eye.width_ui:.3f} UI at {eye.ber:g}", fontsize=8)
    ax.grid(True, which="major", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plot")
    parser.add_argument("--char", required=True, help="characterisation folder")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--channel", default="long", choices=("long", "short"))
    parser.add_argument("--swing", type=float, default=800)
    args = parser.parse_args(argv)
    try:
        char = load(args.char)
        link = Link(char, args.channel, args.swing)
        codes = link.best_codes()
        eye = link.eye(codes["vga"], codes["att"], codes["ctle"], codes["h1"])
    except (InputError, OSError) as error:
        print(f"model.plot: {error}", file=sys.stderr)
        return 1
    corner = char.info["corner"]
    title = f"{args.channel} channel, {args.swing:g} mVppd, {corner}"
    args.out.mkdir(parents=True, exist_ok=True)
    eye_plot(eye, codes, title, args.out / f"model_eye_{args.channel}_{corner}.png")
    bathtub_plot(eye, title, args.out / f"model_bathtub_{args.channel}_{corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
