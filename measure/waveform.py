"""Tables written by ngspice wrdata with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np

from . import MeasureError

MIN_ROWS = 10


class Table(dict):
    """Columns by name in file order, remembering the file they came from."""

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0][1]
    if names[0] != "time":
        raise MeasureError(f"{path}: header does not start with time (found {names[0]!r})")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in the header")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")
    # A row cut inside its last number still parses, so a missing line end
    # is the only sign of a file that was cut short.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: line {rows[-1][0]} has no line end (truncated row)")

    # field count and parse
    values = []
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                               f"expected {len(names)} (truncated row)")
        try:
            values.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}: line {number}: a field is not a number ({error})") from None
    data = np.array(values)

    # sanity of the values
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = rows[int(np.argmin(finite))][0]
        raise MeasureError(f"{path}: line {number} holds a non-finite value")
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} data rows, fewer than {MIN_ROWS}")
    stalls = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if stalls.size:
        number = rows[stalls[0] + 1][0]
        raise MeasureError(f"{path}: time does not increase at line {number}")

    return Table(path, {name: data[:, index] for index, name in enumerate(names)})


def column(table, name):
    if name not in table:
        where = getattr(table, "path", "table")
        raise MeasureError(f"{where}: no column {name!r} (columns: {' '.join(table)})")
    return table[name]


def positive_current(table, name, start=-np.inf, stop=np.inf):
    """A pixel current column, refused where it is zero or negative inside [start, stop]."""
    time = column(table, "time")
    current = column(table, name)
    inside = (time >= start) & (time <= stop)
    bad = np.flatnonzero(inside & (current <= 0))
    if bad.size:
        where = getattr(table, "path", "table")
        first = bad[0]
        raise MeasureError(f"{where}: {name} is {current[first]:.4g} A at t = {time[first]:.6g} s; "
                           f"pixel currents must be positive (sign slip in the deck?)")
    return current
