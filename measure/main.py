"""Post script of the main bench: the row scanned out through the readout."""

from itertools import combinations

import numpy as np

from . import MeasureError
from .metrics import edge_excess_pct, window_mean
from .report import reading, run
from .waveform import column, positive_current

PIXELS = range(16)
EDGE_PIXEL = 8
FAR_PIXEL = 15
MAX_OVERLAP = 5e-9


def _crossing(time, level, i):
    fraction = level[i] / (level[i] - level[i + 1])
    return time[i] + fraction * (time[i + 1] - time[i])


def select_window(time, select, threshold, name):
    """Start and end of the single window in which a select is above threshold."""
    level = select - threshold
    high = level > 0
    rises = np.flatnonzero(~high[:-1] & high[1:])
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    count = rises.size + int(high[0])
    if count == 0:
        raise MeasureError(f"{name} is never asserted")
    if count > 1:
        raise MeasureError(f"{name} is asserted in {count} separate windows")
    start = time[0] if high[0] else _crossing(time, level, rises[0])
    stop = time[-1] if high[-1] else _crossing(time, level, falls[0])
    return start, stop


def measure():
    readings = []
    with reading("main.dat") as table:
        time = column(table, "time")
        threshold = column(table, "vddd") / 2
        windows = [select_window(time, column(table, f"sel{pixel}"), threshold, f"sel{pixel}")
                   for pixel in PIXELS]

        for (first, (start_a, stop_a)), (second, (start_b, stop_b)) in combinations(enumerate(windows), 2):
            overlap = min(stop_a, stop_b) - max(start_a, start_b)
            if overlap > MAX_OVERLAP:
                raise MeasureError(f"sel{first} and sel{second} are both asserted for {overlap * 1e9:.3g} ns")

        # each pixel is read over the last quarter of its window, short of the select edge that ends it,
        # because the next select's edge couples a spike into the bus at that instant
        # a dark pixel beside the edge may read zero, so only the two pixels of the figure must be positive
        current = column(table, "iout")
        for pixel, (start, stop) in enumerate(windows):
            start, stop = stop - (stop - start) / 4, stop - (stop - start) / 50
            if pixel in (EDGE_PIXEL, FAR_PIXEL):
                positive_current(table, "iout", start=start, stop=stop)
            readings.append(window_mean(time, current, start, stop))
        excess = edge_excess_pct(readings[EDGE_PIXEL], readings[FAR_PIXEL])

    figures = [(f"ipix{pixel}_na", value * 1e9) for pixel, value in zip(PIXELS, readings)]
    return figures + [("edge_excess_pct", excess)]


def main():
    run("main", measure)


if __name__ == "__main__":
    main()
