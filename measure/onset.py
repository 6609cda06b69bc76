"""Post script of the onset bench: PH1 overshoot on a 10 to 100 nA step."""

from .fit import edge_time
from .metrics import BASELINE_WINDOW, onset_ratio
from .report import attempt, reading, run
from .waveform import column, positive_current

PIXELS = (7, 8, 9)


def measure():
    figures = []
    with reading("onset.dat") as table:
        time = column(table, "time")
        edge = edge_time(time, column(table, "light"))
        for pixel in PIXELS:
            current = positive_current(table, f"ipix{pixel}", start=edge - BASELINE_WINDOW)
            figures.append(("ph1_peak_ratio", attempt(onset_ratio, time, current, edge)))
    return figures


def main():
    run("onset", measure)


if __name__ == "__main__":
    main()
