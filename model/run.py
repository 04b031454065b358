import argparse
import sys

import numpy as np

from . import InputError, OutOfRange
from . import defaults as rx_ctrl_defaults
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


def figures(char, swing_mvppd=SWING_MVPPD, dlev_code=None, defaults=None, beyond=None):
    """The model's figures; a channel beyond the characterised range is listed in `beyond`
    with its reason and gets no eye or codes."""
    defaults = rx_ctrl_defaults.read() if defaults is None else defaults
    dlev_code = defaults["DLEV_TARGET"] if dlev_code is None else dlev_code
    beyond = {} if beyond is None else beyond
    out = {"dlev_code": dlev_code}
    for channel, prefix in (("long", ""), ("short", "short_")):
        try:
            link = Link(char, channel, swing_mvppd, defaults=defaults)
            row = link.best_row(dlev_code)
        except OutOfRange as error:
            beyond[channel] = str(error)
            continue
        out[f"{prefix}eye_width_ui"] = max(0.0, row["width_ui"])
        out[f"{prefix}eye_height_mv"] = max(0.0, row["height_mv"])
        out[f"vga_code_{channel}"] = row["vga"]
        out[f"att_{channel}"] = row["att"]
        out[f"ctle_code_{channel}"] = row["ctle"]
        out[f"h1_code_{channel}"] = row["h1"]
        out[f"phase_{channel}_ps"] = row["phase_ps"]
        out[f"main_cursor_{channel}_mv"] = 1e3 * row["main_v"]
        out[f"agc_target_{channel}_mv"] = 1e3 * link.agc_target_v(dlev_code)
    out["dlev_slope_mv_per_code"] = float(np.polyfit(char.dlev_mv.codes, char.dlev_mv.values, 1)[0])
    out["latch_sensitivity_mv"] = char.latch["sensitivity_mv"]
    out["latch_residual_offset_mv"] = char.latch["residual_offset_mv"]

    # gain span the AGC must cover, at the reference VGA code
    ref_vga, ref_att, _ = char.ref
    low, high = char.swings_mvppd
    swings = [swing for swing in SPREAD_SWINGS if low <= swing <= high]
    if len(swings) != len(SPREAD_SWINGS):
        beyond["spread"] = f"the spread's swings {SPREAD_SWINGS} reach beyond the characterised {low:g} to {high:g} mVppd"
    else:
        mains = [Link(char, channel, swing, defaults=defaults).main_cursor_in(ref_vga, ref_att, ctle)
                 for channel in ("long", "short") for swing in swings for ctle in (CTLE_CODES[0], CTLE_CODES[-1])]
        if min(mains) <= 0:
            raise InputError("a main cursor at the summer input is not positive")
        out["main_cursor_spread_db"] = 20 * np.log10(max(mains) / min(mains))

    out.update(ctle_figures(char))
    out["ampm_ps"] = char.ampm_ps
    out["noise_out_mv"] = 2.0 * char_summer_gain(char)
    return out


def char_summer_gain(char):
    return Frontend(char).summer_gain()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.run", description="Statistical model of the lane from a characterisation folder.")
    parser.add_argument("--char", required=True, help="characterisation folder")
    parser.add_argument("--swing", type=float, default=SWING_MVPPD, help="source swing, mVppd")
    parser.add_argument("--dlev", type=int, help="dlev code that the AGC aims at (default: rx_ctrl's DLEV_TARGET)")
    parser.add_argument("--defaults", help="rx_ctrl's package of register defaults (default: rtl/rx_ctrl_pkg.sv)")
    args = parser.parse_args(argv)
    beyond = {}
    try:
        defaults = rx_ctrl_defaults.read(args.defaults) if args.defaults else rx_ctrl_defaults.read()
        values = figures(load(args.char), args.swing, args.dlev, defaults, beyond)
    except (InputError, OSError) as error:
        print(f"model.run: {error}", file=sys.stderr)
        return 1
    for name, reason in beyond.items():
        print(f"model.run: {name}: beyond the characterised range, not computed: {reason}", file=sys.stderr)
    values["cases_beyond_range"] = len(beyond)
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
