"""Post script of the bias_start bench: restart of the reference after supply ramps and after en rises."""

import math

from . import MeasureError
from .fit import edge_time
from .metrics import settle_time, window_mean
from .report import reading, run, scaled
from .startup import SLOPE_HIGH, SLOPE_LOW, TOLERANCE, final, ramp_end, thermal_voltage
from .waveform import column

RAMPS = ("fast", "slow")

# the bias's supply current with en low is averaged over the last 20 us before en rises
OFF_WINDOW = 20e-6
OFF_GUARD = 1e-6


def restart(time, iref, vr, start, ut_ln8):
    """Settling time of I_ref from start, its final value and V(R) over UT ln 8, or no time if dead."""
    current = final(time, iref)
    ratio = final(time, vr) / ut_ln8
    settle = None
    if SLOPE_LOW <= ratio <= SLOPE_HIGH:
        if current <= 0:
            raise MeasureError(f"iref is {current:.4g} A while vr shows a conducting reference")
        settle = settle_time(time, iref, current, TOLERANCE, start)
        # settling in the second half of what is left of the record may not be final
        if settle is not None and settle > 0.5 * (time[-1] - start):
            settle = None
    return settle, current, ratio


def off_current(time, en, supply):
    """Mean supply current over the window before en rises."""
    edge = edge_time(time, en)
    return window_mean(time, supply, edge - OFF_WINDOW - OFF_GUARD, edge - OFF_GUARD)


def measure():
    ut_ln8 = thermal_voltage() * math.log(8)
    figures = []
    for record in RAMPS + ("enable",):
        with reading(f"bias_start_{record}.dat") as table:
            time = column(table, "time")
            if record in RAMPS:
                start = ramp_end(time, column(table, "vdd"))
            else:
                start = edge_time(time, column(table, "en"))
            settle, current, ratio = restart(time, column(table, "iref"), column(table, "vr"), start, ut_ln8)
            standing = final(time, column(table, "istart"))
            figures += [("restart_us", scaled(settle, 1e6)), ("iref_na", current * 1e9),
                        ("vr_over_ut_ln8", ratio), ("startup_na", standing * 1e9)]
            if record == "enable":
                figures.append(("bias_off_na", off_current(time, column(table, "en"), column(table, "ibias")) * 1e9))
    return figures


def main():
    run("bias_start", measure)


if __name__ == "__main__":
    main()
