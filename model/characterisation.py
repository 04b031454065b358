from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import InputError

HEADERS = {
    "char_info.txt": "# key value",
    "frontend_vga.txt": "# att vga_code freq_hz re im",
    "frontend_ctle.txt": "# ctle_code freq_hz re im",
    "zin.txt": "# att freq_hz re im",
    "summer.txt": "# freq_hz re im",
    "h1.txt": "# h1_code h1_mv",
    "clocked_dlev.txt": "# dlev_code threshold_mv",
    "latch.txt": "# key value",
    "trim.txt": "# latch trim_code threshold_mv",
    "delays.txt": "# key value",
    "ampm.txt": "# swing_mvppd att vga_code delay_ps",
}

INFO_KEYS = ("corner", "ref_vga", "ref_att", "ref_ctle", "freq_step_hz", "freq_stop_hz", "vcc", "vdd", "temp")
DELAY_KEYS = ("clock_delay_ps", "latch_aperture_ps")
LATCH_KEYS = ("sensitivity_mv", "trim_step_mv", "residual_offset_mv")

VGA_CODES = range(64)
CTLE_CODES = range(8)
ATTS = (0, 1)
H1_CODES = (0, 8, 16, 24, 31)
CLOCKED_ENDS = (0, 63)  # the clocked table may leave codes out between its ends
CLOCKED_LEAST = 3
TRIM_CODES = (-32, -16, 0, 16, 31)
LATCHES = ("data", "error")

GRID_TOLERANCE = 1e-6  # relative, on each frequency point


@dataclass
class Table:
    codes: np.ndarray
    values: np.ndarray

    def at(self, code):
        if not self.codes[0] <= code <= self.codes[-1]:
            raise InputError(f"code {code} is outside {self.codes[0]:g}..{self.codes[-1]:g}")
        return float(np.interp(code, self.codes, self.values))


@dataclass
class Characterisation:
    folder: Path
    info: dict
    freq: np.ndarray  # Hz, k * freq_step_hz for k = 1..N
    vga: np.ndarray  # [att, vga_code, freq], pads to summer input at ref_ctle
    ctle: np.ndarray  # [ctle_code, freq], pads to summer input at ref_vga, ref_att
    zin: np.ndarray  # [att, freq], differential, ohm
    summer: np.ndarray  # [freq], summer output over summer input
    h1_mv: Table
    dlev_mv: Table  # the error latch's threshold decided on the clock
    trim_mv: dict  # latch -> Table
    delays: dict
    ampm: np.ndarray  # rows of swing_mvppd, att, vga_code, delay_ps
    latch: dict  # the data latch's sensitivity and residual offset, mV at the summer output

    @property
    def ref(self):
        return int(self.info["ref_vga"]), int(self.info["ref_att"]), int(self.info["ref_ctle"])

    @property
    def swings_mvppd(self):
        return float(self.ampm[:, 0].min()), float(self.ampm[:, 0].max())

    @property
    def ampm_ps(self):
        return float(self.ampm[:, 3].max() - self.ampm[:, 3].min())


# LINES
def read_rows(path, columns, text_columns=()):
    """Rows of a table file as lists, numbers as float, after its header is checked."""
    if not path.is_file():
        raise InputError(f"{path}: missing")
    lines = path.read_text().splitlines()
    header = HEADERS[path.name]
    if not lines or lines[0].split() != header.split():
        found = lines[0] if lines else "an empty file"
        raise InputError(f"{path}:1: header must be '{header}', found '{found}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != columns:
            raise InputError(f"{path}:{number}: {len(fields)} columns where {columns} are expected")
        row = []
        for index, field in enumerate(fields):
            if index in text_columns:
                row.append(field)
                continue
            try:
                value = float(field)
            except ValueError:
                raise InputError(f"{path}:{number}: '{field}' is not a number") from None
            if not np.isfinite(value):
                raise InputError(f"{path}:{number}: '{field}' is not a finite number")
            row.append(value)
        rows.append((number, row))
    if not rows:
        raise InputError(f"{path}: no rows")
    return rows


def integer(path, number, value, what):
    if value != round(value):
        raise InputError(f"{path}:{number}: {what} {value:g} is not an integer")
    return int(round(value))


def read_keys(path, keys, text_keys=()):
    values = {}
    for number, (key, value) in read_rows(path, 2, text_columns=(0, 1)):
        if key in values:
            raise InputError(f"{path}:{number}: {key} given twice")
        if key not in text_keys:
            try:
                value = float(value)
            except ValueError:
                raise InputError(f"{path}:{number}: '{value}' is not a number") from None
            if not np.isfinite(value):
                raise InputError(f"{path}:{number}: '{value}' is not a finite number")
        values[key] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return values


# FREQUENCY TABLES
def sweeps(path, key_columns, grid, keys_needed, key_names):
    """Complex responses per key tuple on the folder's frequency grid."""
    columns = len(key_columns) + 3
    by_key = {}
    for number, row in read_rows(path, columns):
        key = tuple(integer(path, number, row[i], key_names[i]) for i in range(len(key_columns)))
        by_key.setdefault(key, []).append((number, row[-3], complex(row[-2], row[-1])))

    out = {}
    for key in keys_needed:
        if key not in by_key:
            label = " ".join(f"{name} {value}" for name, value in zip(key_names, key))
            raise InputError(f"{path}: no rows for {label}" if label else f"{path}: no rows")
        points = by_key[key]
        if len(points) != grid.size:
            raise InputError(f"{path}: {len(points)} frequencies for {key_names} {key}, the grid has {grid.size}")
        for (number, freq, _), expected in zip(points, grid):
            if abs(freq - expected) > GRID_TOLERANCE * expected:
                raise InputError(f"{path}:{number}: frequency {freq:g} Hz where the grid has {expected:g} Hz")
        out[key] = np.array([value for _, _, value in points])
    return out


def code_table(path, codes_needed, key_column=None):
    """Threshold or tap tables: sorted codes and values, every required code present."""
    columns = 2 if key_column is None else 3
    rows = read_rows(path, columns, text_columns=() if key_column is None else (0,))
    groups = {}
    for number, row in rows:
        name = None if key_column is None else row[0]
        code = integer(path, number, row[-2], "code")
        group = groups.setdefault(name, {})
        if code in group:
            raise InputError(f"{path}:{number}: code {code} given twice")
        group[code] = row[-1]

    tables = {}
    for name, group in groups.items():
        missing = [code for code in codes_needed if code not in group]
        if missing:
            where = f" for {name}" if name else ""
            raise InputError(f"{path}: no code {', '.join(map(str, missing))}{where}")
        codes = np.array(sorted(group), dtype=float)
        tables[name] = Table(codes, np.array([group[int(code)] for code in codes]))
    return tables


def load(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no characterisation folder")

    info = read_keys(folder / "char_info.txt", INFO_KEYS, text_keys=("corner",))
    path = folder / "char_info.txt"
    for key in ("ref_vga", "ref_att", "ref_ctle"):
        if info[key] != round(info[key]):
            raise InputError(f"{path}: {key} {info[key]:g} is not an integer")
        info[key] = int(round(info[key]))
    if info["ref_vga"] not in VGA_CODES or info["ref_att"] not in ATTS or info["ref_ctle"] not in CTLE_CODES:
        raise InputError(f"{path}: reference codes out of range")
    step, stop = info["freq_step_hz"], info["freq_stop_hz"]
    count = int(round(stop / step)) if step > 0 else 0
    if count < 2 or abs(count * step - stop) > GRID_TOLERANCE * stop:
        raise InputError(f"{path}: freq_stop_hz {stop:g} is not a whole number of steps of {step:g}")
    grid = step * np.arange(1, count + 1)

    path = folder / "frontend_vga.txt"
    vga_keys = [(att, code) for att in ATTS for code in VGA_CODES]
    table = sweeps(path, (0, 1), grid, vga_keys, ("att", "vga_code"))
    vga = np.array([[table[(att, code)] for code in VGA_CODES] for att in ATTS])

    table = sweeps(folder / "frontend_ctle.txt", (0,), grid, [(code,) for code in CTLE_CODES], ("ctle_code",))
    ctle = np.array([table[(code,)] for code in CTLE_CODES])

    table = sweeps(folder / "zin.txt", (0,), grid, [(att,) for att in ATTS], ("att",))
    zin = np.array([table[(att,)] for att in ATTS])
    if np.any(zin.real <= 0):
        raise InputError(f"{folder / 'zin.txt'}: input resistance is not positive at every frequency")

    summer = sweeps(folder / "summer.txt", (), grid, [()], ())[()]

    h1 = code_table(folder / "h1.txt", H1_CODES)[None]
    if np.any(h1.values < 0) or np.any(np.diff(h1.values) < 0):
        raise InputError(f"{folder / 'h1.txt'}: h1_mv must be at least zero and rise with the code")
    path = folder / "clocked_dlev.txt"
    dlev = code_table(path, CLOCKED_ENDS)[None]
    if dlev.codes.size < CLOCKED_LEAST:
        raise InputError(f"{path}: {dlev.codes.size} codes, at least {CLOCKED_LEAST} are needed")
    trim = code_table(folder / "trim.txt", TRIM_CODES, key_column=0)
    unknown = sorted(set(trim) - set(LATCHES))
    if unknown:
        raise InputError(f"{folder / 'trim.txt'}: unknown latch {', '.join(unknown)}")
    for latch in LATCHES:
        if latch not in trim:
            raise InputError(f"{folder / 'trim.txt'}: no rows for latch {latch}")

    delays = read_keys(folder / "delays.txt", DELAY_KEYS)
    path = folder / "latch.txt"
    latch = read_keys(path, LATCH_KEYS)
    for key in ("sensitivity_mv", "trim_step_mv", "residual_offset_mv"):
        if latch[key] < 0:
            raise InputError(f"{path}: {key} {latch[key]:g} is negative")

    path = folder / "ampm.txt"
    ampm = np.array([row for _, row in read_rows(path, 4)])
    if ampm.shape[0] < 2:
        raise InputError(f"{path}: at least two cases are needed for a spread")

    return Characterisation(folder, info, grid, vga, ctle, zin, summer, h1, dlev, trim, delays, ampm,
                            latch)
