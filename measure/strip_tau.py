"""Post script of the strip_tau bench: PH2 time constant of each pixel of the drawn strip."""

from .fit import checked_fit, stepped_pixels
from .report import reading, run, scaled

PIXELS = (7, 8, 9)


def measure():
    with reading("strip_tau.dat") as table:
        time, edge, currents = stepped_pixels(table, PIXELS)
        figures = []
        for current in currents.values():
            tau, departure = checked_fit(time, current, edge)
            figures += [("tau_us", scaled(tau, 1e6)), ("tau_fit_diff_pct", departure)]
        return figures


def main():
    run("strip_tau", measure)


if __name__ == "__main__":
    main()
