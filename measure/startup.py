"""Post script of the startup bench: the bias reference in the row after fast and slow supply ramps."""

import math
import os

import numpy as np

from . import MeasureError
from .metrics import settle_time, window_mean
from .report import reading, run, scaled
from .waveform import column

RECORDS = ("startup_fast_3n.dat", "startup_fast_300n.dat", "startup_slow_3n.dat", "startup_slow_300n.dat")
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SLOPE_LOW = 1.15
SLOPE_HIGH = 1.7
TOLERANCE = 0.02


def thermal_voltage():
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        celsius = float(text)
    except (TypeError, ValueError):
        celsius = math.nan
    if not (math.isfinite(celsius) and celsius > -273.15):
        raise MeasureError(f"SIGNOFF_TEMP must give the corner temperature in C, got {text!r}")
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def final(time, values):
    return window_mean(time, values, time[-1] - 0.02 * (time[-1] - time[0]), time[-1])


def ramp_end(time, vdd):
    """First time vdd reaches 99% of its final value."""
    target = 0.99 * final(time, vdd)
    if not target > 0:
        raise MeasureError("vdd does not ramp to a positive value")
    i = int(np.argmax(vdd >= target))
    if i == 0:
        return time[0]
    fraction = (target - vdd[i - 1]) / (vdd[i] - vdd[i - 1])
    return time[i - 1] + fraction * (time[i] - time[i - 1])


def measure():
    ut_ln8 = thermal_voltage() * math.log(8)
    figures = []
    for name in RECORDS:
        with reading(name) as table:
            time = column(table, "time")
            iref = column(table, "iref")
            end = ramp_end(time, column(table, "vdd"))
            current = final(time, iref)
            slope = final(time, column(table, "vr")) / ut_ln8

            # A reference stuck at zero current also 'settles', so the
            # settling time counts only once vr shows the conducting state.
            settle = None
            if SLOPE_LOW <= slope <= SLOPE_HIGH:
                if current <= 0:
                    raise MeasureError(f"iref is {current:.4g} A while vr shows a conducting reference "
                                       f"(sign slip in the deck?)")
                settle = settle_time(time, iref, current, TOLERANCE, end)

                # The records end soon after the ramp, so settling later than halfway through the rest
                # of the record gives no value, because the final value may still be moving.
                if settle is not None and settle > 0.5 * (time[-1] - end):
                    settle = None
                settle = scaled(settle, 1e6)
        figures += [("settle_us", settle), ("iref_na", current * 1e9), ("vr_over_ut_ln8", slope)]
    return figures


def main():
    run("startup", measure)


if __name__ == "__main__":
    main()
