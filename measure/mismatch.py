"""Post script of the mismatch bench: spread of tau and output across one row sample."""

import numpy as np

from .fit import stepped_pixels, time_constant
from .metrics import BASELINE_WINDOW, sigma_pct, window_mean
from .report import reading, run

PIXELS = range(16)


def measure():
    taus = []
    outputs = []
    with reading("mismatch.dat") as table:
        time, edge, currents = stepped_pixels(table, PIXELS, BASELINE_WINDOW)
        for current in currents.values():
            taus.append(time_constant(time, current, edge))
            outputs.append(window_mean(time, current, edge - BASELINE_WINDOW, edge))
        output_sigma = sigma_pct(outputs)

    if any(tau is None for tau in taus):
        tau_sigma = tau_mean = None
    else:
        tau_sigma, tau_mean = sigma_pct(taus), np.mean(taus) * 1e6
    return [("tau_sigma_pct", tau_sigma), ("tau_mean_us", tau_mean), ("ph1_sigma_pct", output_sigma)]


def main():
    run("mismatch", measure)


if __name__ == "__main__":
    main()
