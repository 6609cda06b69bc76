"""Post script of the strip_tau bench: PH2 time constant of each pixel of the drawn strip."""

from .fit import stepped_pixels, time_constant
from .report import reading, run, scaled

PIXELS = (7, 8, 9)


def measure():
    with reading("strip_tau.dat") as table:
        time, edge, currents = stepped_pixels(table, PIXELS)
        return [("tau_us", scaled(time_constant(time, current, edge), 1e6)) for current in currents.values()]


def main():
    run("strip_tau", measure)


if __name__ == "__main__":
    main()
