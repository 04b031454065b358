import re
from pathlib import Path

from . import InputError

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "rx_ctrl_pkg.sv"
NAMES = (
    "DLEV_TARGET", "VGA_START", "ATT_START", "JUMP_TO_ATT0", "JUMP_TO_ATT1", "CTLE_MIDDLE",
    "VGA_STEP", "H1_STEP", "PASS_LOG2", "AGC_CYCLES", "DFE_CYCLES",
    *(f"PICK_THRESHOLD_{index}" for index in range(7)),
    *(f"TIMEOUT_{index}" for index in range(6)),
    "BACK_OFF_STEP", "TARGET_MIN", "TARGET_MAX", "BACK_OFF_LIMIT", "ATT_STEP", "ATT_FLOOR", "SETTLE_CYCLES",
)
PARAMETER = re.compile(r"localparam\s+int\s+([A-Z][A-Z0-9_]*)\s*=\s*(-?[0-9]+)\s*;\s*(//.*)?")


def read(path=PACKAGE):
    """rx_ctrl's register defaults by name, from its package."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    values = {}
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if text.startswith("package rx_ctrl_pkg;"):
            inside = True
        elif text.startswith("endpackage"):
            inside = False
        elif inside and "localparam" in text:
            match = PARAMETER.fullmatch(text)
            if not match:
                raise InputError(f"{path}:{number}: not 'localparam int NAME = VALUE;': {text}")
            name = match.group(1)
            if name in values:
                raise InputError(f"{path}:{number}: {name} given twice")
            values[name] = int(match.group(2))
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return values
