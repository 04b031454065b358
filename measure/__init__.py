import math
import sys

import numpy as np


class InputError(ValueError):
    pass


class Table:
    def __init__(self, path, names, data):
        self.path = str(path)
        self.names = names
        self.data = data  # rows x columns

    def __len__(self):
        return self.data.shape[0]

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise InputError(
                f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})"
            )
        return self.data[:, self.names.index(key)].copy()

    def require(self, *names):
        missing = [name for name in names if name.lower() not in self.names]
        if missing:
            raise InputError(
                f"{self.path}: missing column {', '.join(missing)} "
                f"(columns: {' '.join(self.names)})"
            )

    def integers(self, name):
        values = self[name]
        rounded = np.rint(values)
        if np.any(np.abs(values - rounded) > 1e-9):
            raise InputError(f"{self.path}: column '{name}' holds a non-integer value")
        return rounded.astype(int)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# TABLE READER

def read_table(path, required=()):
    """Read a table written by a deck, either '# name ...' or ngspice wrdata with vector names."""
    try:
        with open(path, encoding="ascii", errors="strict") as handle:
            text = handle.read()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise InputError(f"{path}: not a text table ({error})") from error

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty file")

    header = lines[0][1].strip()
    if header.startswith("#"):
        header = header[1:]
    names = [name.lower() for name in header.split()]
    if not names:
        raise InputError(f"{path}: header line holds no column names")
    numeric = [name for name in names if _is_number(name)]
    if numeric:
        raise InputError(f"{path}: header line holds a number ({numeric[0]}), not column names")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise InputError(f"{path}: column named twice: {', '.join(duplicates)}")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise InputError(
                f"{path}:{number}: {len(fields)} fields, header names {len(names)}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise InputError(f"{path}:{number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in row):
            raise InputError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if not rows:
        raise InputError(f"{path}: no data rows")

    table = Table(path, names, np.array(rows, dtype=float))
    table.require(*required)
    return table


# FIGURE OUTPUT

def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    value = float(value)
    if not math.isfinite(value):
        raise InputError(f"figure {name} is not finite ({value})")
    return f"{name} = {value:.6g}"


def cli(program, parser, compute, argv=None):
    """Parse arguments, compute a dict of figures and print them; 1 on any bad input."""
    args = parser.parse_args(argv)
    try:
        figures = compute(args)
        lines = [format_figure(name, value) for name, value in figures.items()]
    except (InputError, OSError, ValueError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
