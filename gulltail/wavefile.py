"""Read the ASCII tables ngspice writes with `wrdata`.

The benches set `wr_singlescale` and `wr_vecnames` first, so a file holds one
header line of vector names (e.g. `time v(out) v(vref)`) and then one row of
real numbers a line, the first column being the scale (time or frequency).
Anything else is refused with a WaveError naming the file, since a measurement
on a damaged or short record would look like a design result.
"""

import math
from pathlib import Path

import numpy as np

REL_UNTIL = 1e-6  # a record must reach `until` within this relative margin


class WaveError(ValueError):
    """A wrdata file that is not a complete, well-formed record."""


def read(path, columns=None, until=None):
    """Return {name: array} for the scale and `columns` (all when None).

    Consecutive rows with the same scale value (ngspice can write a breakpoint
    twice) are merged into the last of them; the scale must then strictly
    increase over at least 2 rows. With `until`, the last scale value must be
    at least until - REL_UNTIL * |until|, else the run stopped early.
    """
    path = Path(path)
    names, lines, rows = _parse(path, _text(path))
    keep = np.append(rows[1:, 0] != rows[:-1, 0], True)   # last of equal runs
    lines, rows = lines[keep], rows[keep]
    _check_scale(path, names[0], lines, rows[:, 0], until)
    wanted = [names[0]] + [c for c in _wanted(path, names, columns)
                           if c != names[0]]
    return {name: rows[:, names.index(name)].copy() for name in wanted}


def _text(path):
    try:
        return path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise WaveError(f"{path}: not an ASCII wrdata file") from None
    except OSError as err:
        raise WaveError(f"{path}: cannot read: {err.strerror}") from None


def _parse(path, text):
    """Header names, line numbers and rows (2-D float array) of a file."""
    if not text.strip():
        raise WaveError(f"{path}: empty file")
    lines = text.splitlines()
    names = lines[0].split()
    if not names:
        raise WaveError(f"{path}:1: header line holds no column names")
    if all(_is_number(n) for n in names):
        raise WaveError(f"{path}:1: header holds numbers, not column names "
                        "(wr_vecnames not set?)")
    for name in names:
        if names.count(name) > 1:
            raise WaveError(f"{path}:1: column {name!r} appears twice "
                            "(wr_singlescale not set?)")
    numbers, rows = [], []
    for number, line in enumerate(lines[1:], start=2):
        if line.strip():
            numbers.append(number)
            rows.append(_row(path, number, line, len(names)))
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} data row(s); need at least 2")
    return names, np.array(numbers), np.array(rows)


def _row(path, number, line, width):
    fields = line.split()
    if len(fields) != width:
        raise WaveError(f"{path}:{number}: {len(fields)} values, but the "
                        f"header names {width} columns (line cut short?)")
    for field in fields:
        if not _is_number(field) or not math.isfinite(float(field)):
            raise WaveError(f"{path}:{number}: {field!r} is not a finite number")
    return [float(f) for f in fields]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check_scale(path, name, lines, scale, until):
    if scale.size < 2:
        raise WaveError(f"{path}: only {scale.size} distinct {name} value(s); "
                        "need at least 2")
    back = np.flatnonzero(np.diff(scale) <= 0)
    if back.size:
        i = back[0]
        raise WaveError(f"{path}:{lines[i + 1]}: {name} goes from "
                        f"{scale[i]:.9g} back to {scale[i + 1]:.9g}; "
                        "the scale must strictly increase")
    if until is not None and scale[-1] < until - REL_UNTIL * abs(until):
        raise WaveError(f"{path}: record ends at {name} = {scale[-1]:.9g}, "
                        f"short of {until:.9g} (run stopped early?)")


def _wanted(path, names, columns):
    if columns is None:
        return names
    if isinstance(columns, str):
        columns = [columns]
    missing = [c for c in columns if c not in names]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(map(repr, missing))}; "
                        f"the file has {' '.join(names)}")
    return list(columns)
