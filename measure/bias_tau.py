"""Post script of the bias_tau bench: one pixel's time constant at every code of the bias, and the ratios."""

from . import MeasureError
from .fit import checked_fit, fit_exponential, stepped_pixels
from .metrics import onset_ratio, worst_ratio
from .report import attempt, reading, run, scaled

# code: time constant over the one at code 0
CODES = {0: 1.0, 1: 0.5, 2: 2.0, 3: 4.0}
LEVELS = ("3n", "30n", "300n")
NOMINAL_TAU = 20e-6
FIRST, SECOND = 20e-6, 30e-6
FIRST_TAUS, SECOND_TAUS, STOP_TAUS = 1.0, 1.5, 8.0


def code_tau(time, current, edge, nominal):
    """Tau and the repeat's departure in %, the fits placed by the code's own time constant.

    The fit starts at the later of one tau and 20 us after the edge, its repeat at the later of 1.5 tau and
    30 us, and both end at eight tau. A first fit placed by the nominal tau gives the tau that places them.
    """
    rough = fit_exponential(time, current, edge + max(FIRST_TAUS * nominal, FIRST), edge + STOP_TAUS * nominal)[2]
    stop = STOP_TAUS * rough
    if edge + stop > time[-1]:
        raise MeasureError(f"record ends {(time[-1] - edge) * 1e6:.4g} us after the edge, short of eight time "
                           f"constants ({stop * 1e6:.4g} us)")
    return checked_fit(time, current, edge, max(FIRST_TAUS * rough, FIRST), max(SECOND_TAUS * rough, SECOND), stop)


def measure():
    figures = []
    taus = {}
    onsets = {}
    for code, scale in CODES.items():
        for level in LEVELS:
            with reading(f"bias_tau_code{code}_{level}.dat") as table:
                time, edge, currents = stepped_pixels(table, (0,))
                current = currents[0]
                tau, departure = attempt(code_tau, time, current, edge, scale * NOMINAL_TAU) or (None, None)
                if level == "30n":
                    onsets[code] = attempt(onset_ratio, time, current, edge)
            taus[code, level] = tau
            figures += [(f"tau_code{code}_{level}_us", scaled(tau, 1e6)),
                        (f"tau_code{code}_{level}_fit_diff_pct", departure)]

    reference = taus[0, "30n"]
    figures.append(("tau_us", scaled(reference, 1e6)))
    for code in CODES:
        tau = taus[code, "30n"]
        if code:
            ratio = None if tau is None or reference is None else tau / reference
            figures += [(f"tau_code{code}_us", scaled(tau, 1e6)), (f"ratio_code{code}", ratio)]
        spread = [taus[code, level] for level in LEVELS]
        light = None if None in spread else worst_ratio(spread)
        figures += [(f"light_ratio_code{code}", light), (f"onset_ratio_code{code}", onsets[code])]
    return figures


def main():
    run("bias_tau", measure)


if __name__ == "__main__":
    main()
