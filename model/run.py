import argparse
import sys

import numpy as np

from . import InputError
from .characterisation import load
from .frontend import Frontend
from .pulse import CTLE_CODES, Link

SWING_MVPPD = 800
SPREAD_SWINGS = (200, 1000)


def ctle_figures(char):
    """Boost at 8 GHz, pads to summer input, for every CTLE code."""
    frontend = Frontend(char)
    boost = [frontend.boost_db(code) for code in CTLE_CODES]
    out = {f"ctle_boost_db_{code}": value for code, value in zip(CTLE_CODES, boost)}
    out["ctle_nonmonotonic_steps"] = int(np.count_nonzero(np.diff(boost) <= 0))
    out["reference_mismatch_db"] = frontend.reference_mismatch_db()
    return out


def figures(char, swing_mvppd=SWING_MVPPD, dlev_code=63):
    out = {}
    for channel, prefix in (("long", ""), ("short", "short_")):
        link = Link(char, channel, swing_mvppd)
        row = link.best_row(dlev_code)
        out[f"{prefix}eye_width_ui"] = max(0.0, row["width_ui"])
        out[f"{prefix}eye_height_mv"] = max(0.0, row["height_mv"])
        for key in ("ctle", "vga", "att", "h1"):
            out[f"best_{key}_{channel}"] = row[key]
        out[f"phase_{channel}_ps"] = row["phase_ps"]
        out[f"main_cursor_{channel}_mv"] = 1e3 * row["main_v"]

    # gain span the AGC must cover, at the reference VGA code
    ref_vga, ref_att, _ = char.ref
    mains = [Link(char, channel, swing).main_cursor_in(ref_vga, ref_att, ctle)
             for channel in ("long", "short") for swing in SPREAD_SWINGS for ctle in (CTLE_CODES[0], CTLE_CODES[-1])]
    if min(mains) <= 0:
        raise InputError("a main cursor at the summer input is not positive")
    out["main_cursor_spread_db"] = 20 * np.log10(max(mains) / min(mains))

    out.update(ctle_figures(char))
    out["ampm_ps"] = char.ampm_ps
    out["noise_out_mv"] = Link(char, "short", swing_mvppd).noise_out_mv()
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.run", description="Statistical model of the lane from a characterisation folder.")
    parser.add_argument("--char", required=True, help="characterisation folder")
    parser.add_argument("--swing", type=float, default=SWING_MVPPD, help="source swing, mVppd")
    parser.add_argument("--dlev", type=int, default=63, help="dlev code that the AGC aims at")
    args = parser.parse_args(argv)
    try:
        values = figures(load(args.char), args.swing, args.dlev)
    except (InputError, OSError) as error:
        print(f"model.run: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            if not np.isfinite(value):
                print(f"model.run: {name} is not a number", file=sys.stderr)
                return 1
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
