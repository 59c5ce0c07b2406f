# ============================================================================
# wrdata.py   reader for ngspice wrdata tables
# ============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


@dataclass
class Table:
    path: str
    scale_name: str
    scale: np.ndarray
    vectors: dict = field(default_factory=dict)

    def column(self, name):
        if name == self.scale_name:
            return self.scale
        if name not in self.vectors:
            known = ", ".join([self.scale_name, *self.vectors])
            raise MeasureError(f"{self.path}: no column '{name}' (has {known})")
        return self.vectors[name]

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column '{name}' is complex, a real one is needed")
        return values

    def difference(self, name, minus=None):
        values = self.column(name)
        if minus is None:
            return values
        return values - self.column(minus)


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, words) for number, words in enumerate(lines, 1) if words]
    if len(lines) < 2:
        raise MeasureError(f"{path}: needs a header row and at least one data row")

    names = lines[0][1]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: first row is not a header of names (set wr_vecnames)")

    data = np.array([_parse_row(path, number, words, len(names)) for number, words in lines[1:]])
    return _build_table(path, names, data)


def read_wrdata_blocks(path):
    """Tables of a wrdata file written with appendwrite, one per header row."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    blocks = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if not _is_number(words[0]):
            blocks.append((words, []))
        elif not blocks:
            raise MeasureError(f"{path}: first row is not a header of names (set wr_vecnames)")
        else:
            blocks[-1][1].append(_parse_row(path, number, words, len(blocks[-1][0])))
    if not blocks:
        raise MeasureError(f"{path}: holds no table")
    for names, rows in blocks:
        if not rows:
            raise MeasureError(f"{path}: a table under '{' '.join(names)}' holds no rows")
    return [_build_table(path, names, np.array(rows)) for names, rows in blocks]


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _parse_row(path, number, words, width):
    if len(words) != width:
        raise MeasureError(f"{path}:{number}: {len(words)} fields, header has {width}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}:{number}: non-finite value in '{' '.join(words)}'")
    return values


def _build_table(path, names, data):
    table = Table(str(path), names[0], data[:, 0])

    # A complex vector is written as two adjacent columns of one name.
    index = 1
    while index < len(names):
        name = names[index]
        if name in table.vectors or name == names[0]:
            raise MeasureError(f"{path}: column '{name}' appears twice")
        if index + 1 < len(names) and names[index + 1] == name:
            table.vectors[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table.vectors[name] = data[:, index]
            index += 1
    return table
