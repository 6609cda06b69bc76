"""Post script of the tau bench: PH2 time constant over the light levels."""

from .fit import checked_fit, stepped_pixels
from .metrics import worst_ratio
from .report import reading, run, scaled

LEVELS = ("3n", "10n", "30n", "100n", "300n")
PIXELS = (7, 8, 9)


def measure(prefix="tau", fit=checked_fit):
    """Tau of each read pixel at each level from PREFIX_LEVEL.dat, fit(time, current, edge) giving
    (tau, departure in %), and the spread of them all."""
    figures = []
    taus = []
    for level in LEVELS:
        with reading(f"{prefix}_{level}.dat") as table:
            time, edge, currents = stepped_pixels(table, PIXELS)
            for current in currents.values():
                tau, departure = fit(time, current, edge)
                taus.append(tau)
                figures += [(f"tau_{level}_us", scaled(tau, 1e6)), (f"tau_{level}_fit_diff_pct", departure)]

    # one missing pixel voids the spread figures
    if any(tau is None for tau in taus):
        low = high = ratio = None
    else:
        low, high, ratio = min(taus) * 1e6, max(taus) * 1e6, worst_ratio(taus)
    figures += [("tau_min_us", low), ("tau_max_us", high), ("tau_ratio", ratio)]
    return figures


def main():
    run("tau", measure)


if __name__ == "__main__":
    main()
