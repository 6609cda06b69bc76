"""Post script of the stepdown bench: recovery after a 100 to 10 nA step."""

from .fit import stepped_pixels
from .metrics import settle_time, settled
from .report import reading, run, scaled

PIXELS = (7, 8, 9)
SETTLED_WINDOW = 10e-6
TOLERANCE = 0.10


def measure():
    figures = []
    with reading("stepdown.dat") as table:
        time, edge, currents = stepped_pixels(table, PIXELS)
        for current in currents.values():
            target = settled(time, current, SETTLED_WINDOW)
            recovery = settle_time(time, current, target, TOLERANCE, edge)
            figures.append(("recovery_us", scaled(recovery, 1e6)))
    return figures


def main():
    run("stepdown", measure)


if __name__ == "__main__":
    main()
