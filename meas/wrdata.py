# ==============================================================================
# wrdata.py   Strict reader for ngspice wrdata files
# ==============================================================================

from pathlib import Path

import numpy as np

from meas import MeasError


class Table:
    def __init__(self, path, names, columns):
        self.path = path
        self.names = names
        self.columns = columns

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        return self.columns[self.names[0]]

    def __len__(self):
        return len(self.scale)

    def column(self, name):
        key = name.lower()
        if key not in self.columns:
            listed = " ".join(self.names)
            raise MeasError(f"{self.path}: no column {name!r} (found: {listed})")
        return self.columns[key]

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasError(f"{self.path}: column {name!r} is complex, a real vector is needed")
        return values

    def complex(self, name):
        values = self.column(name)
        if not np.iscomplexobj(values):
            raise MeasError(f"{self.path}: column {name!r} is real, the complex vector is needed")
        return values


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _layout(path, header):
    words = [word.lower() for word in header.split()]
    if not words:
        raise MeasError(f"{path}: empty header line")
    if any(_is_number(word) for word in words):
        raise MeasError(f"{path}: first line is not a header of vector names (is wr_vecnames set?)")

    # ngspice writes a complex vector as two adjacent columns, real and
    # imaginary, under one name. The AC scale is written real.
    layout = []
    index = 0
    while index < len(words):
        name = words[index]
        pair = index + 1 < len(words) and words[index + 1] == name
        layout.append((name, index, pair))
        index += 2 if pair else 1

    names = [name for name, _, _ in layout]
    for name in names:
        if names.count(name) > 1:
            hint = " (is wr_singlescale set?)" if name == names[0] else ""
            raise MeasError(f"{path}: column name {name!r} is repeated{hint}")
    if layout[0][2]:
        raise MeasError(f"{path}: the scale {names[0]!r} is written as a complex vector")
    return layout, len(words)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def _first_bad_row(path, rows, width):
    for offset, line in enumerate(rows):
        number = offset + 2
        words = line.split()
        if len(words) != width:
            return f"{path}:{number}: {len(words)} fields where the header names {width} columns"
        for word in words:
            try:
                float(word)
            except ValueError:
                return f"{path}:{number}: not a number: {word!r}"
    return f"{path}: unreadable data"


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasError(f"{path}: not a text file") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasError(f"{path}: empty file")
    layout, width = _layout(path, lines[0])
    rows = lines[1:]
    if not rows:
        raise MeasError(f"{path}: header but no data")

    # Fast path over the whole block, then a line scan to name the fault
    try:
        counts_match = all(len(line.split()) == width for line in rows)
        data = np.array(" ".join(rows).split(), dtype=float) if counts_match else None
    except ValueError:
        data = None
    if data is None:
        raise MeasError(_first_bad_row(path, rows, width))
    data = data.reshape(len(rows), width)

    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise MeasError(f"{path}:{row + 2}: {data[row, col]} in column {col + 1}")

    columns = {}
    for name, first, pair in layout:
        if pair:
            columns[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            columns[name] = data[:, first].copy()
    return Table(path, [name for name, _, _ in layout], columns)
