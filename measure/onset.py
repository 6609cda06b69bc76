"""Post script of the onset bench: PH1 overshoot on a 10 to 100 nA step."""

from .fit import stepped_pixels
from .metrics import BASELINE_WINDOW, onset_ratio
from .report import attempt, reading, run

PIXELS = (7, 8, 9)


def measure():
    figures = []
    with reading("onset.dat") as table:
        time, edge, currents = stepped_pixels(table, PIXELS, BASELINE_WINDOW)
        for current in currents.values():
            figures.append(("ph1_peak_ratio", attempt(onset_ratio, time, current, edge)))
    return figures


def main():
    run("onset", measure)


if __name__ == "__main__":
    main()
