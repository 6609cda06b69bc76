"""Exponential fits for the time constant, and the light edge."""

import numpy as np

from . import MeasureError
from .waveform import column, positive_current

TAU_LOW = 10e-9
TAU_HIGH = 10e-3
GRID_POINTS = 121
MIN_POINTS = 20
GOLDEN = (np.sqrt(5) - 1) / 2


def trapezoid_weights(x):
    steps = np.diff(x)
    weights = np.empty_like(x)
    weights[0] = steps[0] / 2
    weights[-1] = steps[-1] / 2
    weights[1:-1] = (steps[:-1] + steps[1:]) / 2
    return weights


def _project(x, y, weights, tau):
    """Best offset and amplitude for a fixed tau, and the weighted squared residual."""
    basis = np.exp(-x / tau)
    total = weights.sum()
    basis_mean = weights @ basis / total
    y_mean = weights @ y / total
    spread = weights @ (basis - basis_mean) ** 2
    amplitude = weights @ ((basis - basis_mean) * (y - y_mean)) / spread if spread > 0 else 0.0
    offset = y_mean - amplitude * basis_mean
    residual = y - offset - amplitude * basis
    return offset, amplitude, weights @ residual ** 2


def fit_exponential(t, y, start, stop):
    """Fit y = A + B exp(-(t - start)/tau) on start <= t <= stop; returns (A, B, tau)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = (t >= start) & (t <= stop)
    count = int(inside.sum())
    if count < MIN_POINTS:
        raise MeasureError(f"fit window {start:.6g} to {stop:.6g} s holds {count} points, "
                           f"fewer than {MIN_POINTS}")
    x = t[inside] - start
    values = y[inside]
    # Trapezoid weights turn the sum into a time integral. Without them the
    # dense ngspice steps just after the edge would pull the fit.
    weights = trapezoid_weights(x)

    def cost(log_tau):
        return _project(x, values, weights, np.exp(log_tau))[2]

    # coarse scan in log tau
    grid = np.linspace(np.log(TAU_LOW), np.log(TAU_HIGH), GRID_POINTS)
    best = int(np.argmin([cost(u) for u in grid]))
    if best in (0, GRID_POINTS - 1):
        raise MeasureError("no decay in the fit window (time constant at a bound of the search)")

    # golden section around the best grid point
    low, high = grid[best - 1], grid[best + 1]
    left, right = high - GOLDEN * (high - low), low + GOLDEN * (high - low)
    cost_left, cost_right = cost(left), cost(right)
    while high - low > 1e-9:
        if cost_left < cost_right:
            high, right, cost_right = right, left, cost_left
            left = high - GOLDEN * (high - low)
            cost_left = cost(left)
        else:
            low, left, cost_left = left, right, cost_right
            right = low + GOLDEN * (high - low)
            cost_right = cost(right)
    tau = float(np.exp((low + high) / 2))

    offset, amplitude, residual = _project(x, values, weights, tau)
    noise = np.sqrt(residual / weights.sum())
    swing = abs(amplitude) * -np.expm1(-x[-1] / tau)
    if swing <= max(10 * noise, 1e-7 * np.abs(values).max()):
        raise MeasureError("no decay above the noise in the fit window")
    return float(offset), float(amplitude), tau


def checked_fit(t, y, edge, first=20e-6, second=30e-6, stop=160e-6, agreement=0.02):
    """Tau of the fit from edge + first, and the departure of the fit from edge + second in percent of it.

    Tau is None where the two differ by more than agreement, and both are None where either fit fails.
    """
    try:
        tau = fit_exponential(t, y, edge + first, edge + stop)[2]
        check = fit_exponential(t, y, edge + second, edge + stop)[2]
    except MeasureError:
        return None, None
    departure = (check - tau) / tau
    return (tau if abs(departure) <= agreement else None), 100 * departure


def time_constant(t, y, edge, first=20e-6, second=30e-6, stop=160e-6, agreement=0.02):
    """Tau of the fit from edge + first, or None where the fit from edge + second disagrees."""
    return checked_fit(t, y, edge, first, second, stop, agreement)[0]


def edge_time(t, light):
    """Time of the light step, at the first crossing of its midpoint."""
    t = np.asarray(t, dtype=float)
    light = np.asarray(light, dtype=float)
    initial, final = light[0], light[-1]
    if final == initial or abs(final - initial) < 0.05 * max(abs(initial), abs(final)):
        raise MeasureError("light does not step (less than 5% change from start to end)")

    middle = (initial + final) / 2
    above = light > middle
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if crossings.size != 1:
        raise MeasureError(f"light crosses its midpoint {crossings.size} times, expected a single step")
    i = crossings[0]
    fraction = (middle - light[i]) / (light[i + 1] - light[i])
    return float(t[i] + fraction * (t[i + 1] - t[i]))


def stepped_pixels(table, pixels, before=0.0):
    """Time, the light edge and each pixel's current from a stepped-light record, checked from edge - before on."""
    time = column(table, "time")
    edge = edge_time(time, column(table, "light"))
    currents = {pixel: positive_current(table, f"ipix{pixel}", start=edge - before) for pixel in pixels}
    return time, edge, currents
