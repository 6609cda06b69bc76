"""Figures taken from waveforms."""

import numpy as np

from . import MeasureError

BASELINE_WINDOW = 2e-6


def window_mean(t, y, start, stop):
    """Time average of y over [start, stop], by trapezoid on the sampled waveform."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"averaging window {start:.6g} to {stop:.6g} s is not inside "
                           f"the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inner], [np.interp(stop, t, y)]))
    return float(np.trapezoid(values, times) / (stop - start))


def settled(t, y, window):
    return window_mean(t, y, t[-1] - window, t[-1])


def _step_change(t, y, edge, settle):
    """Baseline before the edge and settled change after it."""
    baseline = window_mean(t, y, edge - BASELINE_WINDOW, edge)
    change = settled(t, y, settle) - baseline
    if change == 0 or abs(change) < 0.01 * abs(baseline):
        raise MeasureError("settled change is below 1% of the baseline")
    return baseline, change


def onset_ratio(t, y, edge, settle=20e-6):
    """Peak change after the edge over the settled change (1 or more for an overshoot)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    baseline, change = _step_change(t, y, edge, settle)
    peak = np.max(np.sign(change) * (y[t >= edge] - baseline))
    return float(peak / abs(change))


def edge_excess_pct(edge_value, far_value):
    if not (edge_value > 0 and far_value > 0):
        raise MeasureError(f"edge and far readings must be positive ({edge_value:.4g}, {far_value:.4g})")
    return 100 * (edge_value / far_value - 1)


def sigma_pct(values):
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise MeasureError(f"sigma needs at least 3 values, got {values.size}")
    mean = values.mean()
    if not mean > 0:
        raise MeasureError(f"sigma over mean needs a positive mean, got {mean:.4g}")
    return float(100 * values.std(ddof=1) / mean)


def supply_power_uw(t, pairs, start, stop):
    """Mean over [start, stop] of the summed supply power v*i, in uW."""
    if not pairs:
        raise MeasureError("no supplies given")
    power = sum(np.asarray(volts, dtype=float) * np.asarray(amps, dtype=float) for volts, amps in pairs)
    total = window_mean(t, power, start, stop) * 1e6
    if total < 0:
        raise MeasureError(f"supply power is negative ({total:.4g} uW); check the current signs")
    return total


def settle_time(t, y, target, tolerance, after):
    """Time from `after` until y enters and keeps within tolerance*|target| of target, or None."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t[0] <= after < t[-1]:
        raise MeasureError(f"settling start {after:.6g} s is not inside the record")
    band = tolerance * abs(target)
    outside = np.abs(y - target) > band
    if outside[-1]:
        return None
    late = np.flatnonzero(outside)
    if late.size == 0:
        return 0.0

    # interpolate the last entry into the band
    k = late[-1]
    boundary = target + band * np.sign(y[k] - target)
    fraction = (boundary - y[k]) / (y[k + 1] - y[k])
    entry = t[k] + fraction * (t[k + 1] - t[k])
    return float(max(entry, after) - after)


def worst_ratio(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not (values > 0).all():
        raise MeasureError("worst ratio needs positive values")
    return float(values.max() / values.min())


# The onset record splits into a spike and the PH2 overshoot. The PH2 peak is the
# largest output from 2 us to 20 us after the light edge. The spike is what the output
# shows above the PH2 decay extrapolated back to the edge, as an exponential through the
# output at 2 us and 4 us, and its width is the time that excess stays above half its
# top. Excess under 5% of the settled change is no spike, and its width reads zero.
PH2_WINDOW = (2e-6, 20e-6)
PH2_LEAST_TAU = 5e-6
SPIKE_LEAST = 0.05

# settling of a node, as in an RC step
SETTLED_FRACTION = 1 - np.exp(-1)
SETTLED_SPREAD = 0.02


def _crossing(t, y, level, before, after):
    """Time where y passes level between samples before and after, by linear interpolation."""
    fraction = (level - y[before]) / (y[after] - y[before])
    return t[before] + fraction * (t[after] - t[before])


def ph2_peak_ratio(t, y, edge, settle=20e-6):
    """Largest change from 2 us to 20 us after the edge over the settled change."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    start, stop = edge + PH2_WINDOW[0], edge + PH2_WINDOW[1]
    if t[-1] < stop:
        raise MeasureError(f"record ends at {t[-1]:.6g} s, before the PH2 window closes at {stop:.6g} s")
    baseline, change = _step_change(t, y, edge, settle)
    inner = (t > start) & (t < stop)
    window = np.concatenate(([np.interp(start, t, y)], y[inner], [np.interp(stop, t, y)]))
    return float(np.max(np.sign(change) * (window - baseline)) / abs(change))


def spike_width(t, y, edge, settle=20e-6):
    """Width of the spike above the extrapolated PH2 decay, at half its top."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    early = edge + PH2_WINDOW[0]
    if t[-1] < edge + 2 * PH2_WINDOW[0]:
        raise MeasureError("record ends before the PH2 decay can be extrapolated")
    baseline, change = _step_change(t, y, edge, settle)

    # output in settled changes, and the PH2 decay above the settled level
    rise = np.sign(change) * (y - baseline) / abs(change)
    first = np.interp(early, t, rise) - 1
    second = np.interp(edge + 2 * PH2_WINDOW[0], t, rise) - 1
    if not first >= second > 0:
        raise MeasureError("no PH2 decay after the spike to extrapolate back from")

    # A decay from 2 us to 4 us much faster than PH2's own is the spike's tail, and the
    # extrapolation would hide the spike.
    if first > second * np.exp(PH2_WINDOW[0] / PH2_LEAST_TAU):
        raise MeasureError("the output falls faster than PH2 from 2 us to 4 us: the spike runs into the PH2 window")
    excess = rise - 1 - first * (first / second) ** ((early - t) / PH2_WINDOW[0])

    # top of the spike
    at_edge = np.searchsorted(t, edge, side="right") - 1
    inside = np.flatnonzero((t >= edge) & (t < early))
    if inside.size == 0:
        raise MeasureError("no samples between the edge and the PH2 window")
    top = inside[np.argmax(excess[inside])]
    if excess[top] < SPIKE_LEAST:
        return 0.0
    half = excess[top] / 2

    # half crossings on either side of the top
    below = np.flatnonzero(excess[:top] < half)
    if below.size == 0 or below[-1] < at_edge:
        raise MeasureError("the spike begins before the light edge")
    start = _crossing(t, excess, half, below[-1], below[-1] + 1)
    below = top + np.flatnonzero(excess[top:] < half)
    end = _crossing(t, excess, half, below[0] - 1, below[0])
    if end > early:
        raise MeasureError("the spike runs into the PH2 window")
    return float(end - start)


def partial_settle_time(t, y, edge, least_change, fraction=SETTLED_FRACTION, window=5e-6):
    """Time from the edge until y first covers fraction of its change, the change taken over the last window."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    baseline = window_mean(t, y, edge - BASELINE_WINDOW, edge)
    final = settled(t, y, window)
    change = final - baseline
    if not abs(change) >= least_change:
        raise MeasureError(f"node moves {change:.3g}, less than {least_change:.3g}")
    tail = t >= t[-1] - window
    if np.max(np.abs(y[tail] - final)) > SETTLED_SPREAD * abs(change):
        raise MeasureError("node is still moving at the end of the record")

    # first sample past the level, from the baseline window on
    level = baseline + fraction * change
    start = np.searchsorted(t, edge - BASELINE_WINDOW)
    past = start + np.flatnonzero(np.sign(change) * (y[start:] - level) >= 0)
    if past[0] == start:
        raise MeasureError("node is past its settling level before the edge")
    crossing = _crossing(t, y, level, past[0] - 1, past[0])
    if not edge < crossing < t[-1] - window:
        raise MeasureError(f"settling level is crossed at {crossing:.6g} s, outside the edge "
                           f"({edge:.6g} s) to the settled window")
    return float(crossing - edge)
