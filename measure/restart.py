"""Post script of the restart bench: the bias and the strip's outputs after en rises, drops and a brown-out,
and the vtau line after a code change."""

import math
import sys

from . import MeasureError
from .metrics import settle_time, window_mean
from .report import reading, run, scaled
from .startup import SLOPE_HIGH, SLOPE_LOW, TOLERANCE, final, thermal_voltage
from .waveform import column

PIXELS = (7, 8, 9)

# event ending each record: en back high, or the supply back at its value
EVENTS = {"enable": 55e-6, "drop": 20e-6, "brownout": 2.26e-3}

# Each record starts at the enabled row's operating point, read over this window. The outputs must
# then be back within 10% within 100 us plus five time constants; five of the least time constant
# the specification allows (12 us) make the allowance, so it is never looser than that.
SETTLED_WINDOW = (1e-6, 4e-6)
OUTPUT_TOLERANCE = 0.1
OUTPUT_ALLOWANCE = 100e-6 + 5 * 12e-6

# code 0 to 3 at 5 us and back at 35 us; an I0 unit's current settles to 1% of the level it holds
# over the last 5 us before the next change
CODE_CHANGES = ((5e-6, (30e-6, 35e-6)), (35e-6, (55e-6, 60e-6)))
CODE_TOLERANCE = 0.01


def settled_outputs(time, table):
    return {pixel: window_mean(time, column(table, f"ipix{pixel}"), *SETTLED_WINDOW) for pixel in PIXELS}


def reference_restart(time, iref, slope, event):
    """Time after the event until I_ref keeps within 2% of its final value; None unless it conducts."""
    if not SLOPE_LOW <= slope <= SLOPE_HIGH:
        return None
    current = final(time, iref)
    if current <= 0:
        raise MeasureError(f"iref is {current:.4g} A while vr shows a conducting reference (sign slip in the deck?)")
    return settle_time(time, iref, current, TOLERANCE, event)


def output_restart(time, table, settled, event):
    """Latest time after the event at which a read pixel enters 10% of its settled output for good."""
    times = [settle_time(time, column(table, f"ipix{pixel}"), value, OUTPUT_TOLERANCE, event)
             for pixel, value in settled.items()]
    return None if any(entry is None for entry in times) else max(times)


def code_settling():
    """Settling time of an I0 unit on vtau after each code change, and its current at code 3 over code 0."""
    with reading("restart_code.dat") as table:
        time = column(table, "time")
        unit = column(table, "iunit")
        settles = []
        for change, window in CODE_CHANGES:
            level = window_mean(time, unit, *window)
            held = time <= window[1]
            settles.append(scaled(settle_time(time[held], unit[held], level, CODE_TOLERANCE, change), 1e6))
        before = window_mean(time, unit, *SETTLED_WINDOW)
        ratio = window_mean(time, unit, *CODE_CHANGES[0][1]) / before if before > 0 else None
    return settles, ratio


def measure(records=(*EVENTS, "code")):
    """Figures of the named records, in the order of EVENTS, then the code change's if it is named."""
    unknown = set(records) - set(EVENTS) - {"code"}
    if unknown:
        raise MeasureError(f"no restart record {', '.join(sorted(unknown))}")
    ut_ln8 = thermal_voltage() * math.log(8)
    figures = []
    for record, event in EVENTS.items():
        if record not in records:
            continue
        with reading(f"restart_{record}.dat") as table:
            time = column(table, "time")
            if time[-1] <= event + OUTPUT_ALLOWANCE:
                raise MeasureError(f"record ends at {time[-1]:.6g} s, before the outputs' allowance runs out")
            slope = final(time, column(table, "vr")) / ut_ln8
            reference = reference_restart(time, column(table, "iref"), slope, event)
            output = output_restart(time, table, settled_outputs(time, table), event)
        figures += [("restart_us", scaled(reference, 1e6)), ("vr_over_ut_ln8", slope),
                    ("output_settle_us", scaled(output, 1e6))]
    if "code" in records:
        settles, ratio = code_settling()
        figures += [("vtau_settle_us", settle) for settle in settles] + [("unit_ratio_code3", ratio)]
    return figures


def main():
    records = tuple(sys.argv[1:])
    run("restart", lambda: measure(records) if records else measure())


if __name__ == "__main__":
    main()
