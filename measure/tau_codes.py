"""Post script of the tau_code1 and tau_code3 benches: the row's time constant over light at one code."""

import sys

from . import tau
from .bias_tau import CODES, NOMINAL_TAU, code_tau
from .report import attempt, run


def measure(code):
    def fit(time, current, edge):
        return attempt(code_tau, time, current, edge, CODES[code] * NOMINAL_TAU) or (None, None)

    return tau.measure(f"tau_code{code}", fit)


def main():
    code = int(sys.argv[1])
    if code not in CODES:
        raise SystemExit(f"no time-constant code {code}")
    run(f"tau_code{code}", lambda: measure(code))


if __name__ == "__main__":
    main()
