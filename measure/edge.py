"""Post script of the edge bench: steady edge enhancement."""

from .metrics import edge_excess_pct, window_mean
from .report import reading, run
from .waveform import column, positive_current


def measure():
    with reading("edge.dat") as table:
        time = column(table, "time")
        start = time[-1] - 0.1 * (time[-1] - time[0])
        edge, far = (window_mean(time, positive_current(table, name, start=start), start, time[-1])
                     for name in ("ipix8", "ipix15"))
        excess = edge_excess_pct(edge, far)
    return [("edge_excess_pct", excess), ("ipix8_na", edge * 1e9), ("ipix15_na", far * 1e9)]


def main():
    run("edge", measure)


if __name__ == "__main__":
    main()
