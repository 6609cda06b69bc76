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


def onset_ratio(t, y, edge, settle=20e-6):
    """Peak change after the edge over the settled change (1 or more for an overshoot)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    baseline = window_mean(t, y, edge - BASELINE_WINDOW, edge)
    change = settled(t, y, settle) - baseline
    if change == 0 or abs(change) < 0.01 * abs(baseline):
        raise MeasureError("settled change is below 1% of the baseline")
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
