"""Post script of the onset bench: PH1 overshoot on a 10 to 100 nA step, and the H path at 3 nA."""

from .fit import edge_time, stepped_pixels
from .metrics import BASELINE_WINDOW, onset_ratio, partial_settle_time, ph2_peak_ratio, spike_width
from .report import attempt, reading, run, scaled
from .waveform import column

PIXELS = (7, 8, 9)
NODES = ("hgate", "pd")

# A 20% step moves either node by about n UT ln 1.2, 5 to 7 mV over the corners.
LEAST_SWING = 1e-3


def node_settling(time, light, nodes):
    """63% settling time of each node from the light edge, None where the record shows no edge."""
    edge = attempt(edge_time, time, light)
    if edge is None:
        return [None] * len(nodes)
    return [attempt(partial_settle_time, time, node, edge, LEAST_SWING) for node in nodes]


def measure():
    figures = []
    with reading("onset.dat") as table:
        time, edge, currents = stepped_pixels(table, PIXELS, BASELINE_WINDOW)
        for current in currents.values():
            figures.append(("ph1_peak_ratio", attempt(onset_ratio, time, current, edge)))
            figures.append(("spike_width_us", scaled(attempt(spike_width, time, current, edge), 1e6)))
            figures.append(("ph2_peak_ratio", attempt(ph2_peak_ratio, time, current, edge)))

    with reading("hpath.dat") as table:
        nodes = [column(table, name) for name in NODES]
        hgate, pd = node_settling(column(table, "time"), column(table, "light"), nodes)
    # h_gate waits for the photodiode node, so the H path's own delay is what it adds
    delay = None if hgate is None or pd is None else (hgate - pd) / pd
    figures += [("hgate_settle_us", scaled(hgate, 1e6)), ("pd_settle_us", scaled(pd, 1e6)),
                ("hpath_delay_ratio", delay)]
    return figures


def main():
    run("onset", measure)


if __name__ == "__main__":
    main()
