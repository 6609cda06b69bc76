import numpy as np
import pytest

from measure import MeasureError
from measure.fit import checked_fit, edge_time, fit_exponential, time_constant

EDGE = 10e-6
RNG_SEED = 3


def uneven_axis(count=600, stop=200e-6):
    rng = np.random.default_rng(RNG_SEED)
    return np.unique(np.concatenate((rng.uniform(0, stop, count), [0, EDGE, stop])))


def step(time, slow, fast=None, fast_share=0.0, direction=1):
    x = np.clip(time - EDGE, 0, None)
    shape = 1 - (1 - fast_share) * np.exp(-x / slow)
    if fast is not None:
        shape -= fast_share * np.exp(-x / fast)
    return 30e-9 + direction * 6e-9 * shape


def test_single_pole_on_uneven_axis():
    time = uneven_axis()
    rng = np.random.default_rng(RNG_SEED)
    current = step(time, 20e-6) + 3e-13 * rng.standard_normal(time.size)
    offset, amplitude, tau = fit_exponential(time, current, EDGE + 20e-6, EDGE + 160e-6)
    assert tau == pytest.approx(20e-6, rel=0.005)
    assert offset == pytest.approx(36e-9, rel=0.001)
    assert amplitude == pytest.approx(-6e-9 * np.exp(-1), rel=0.01)
    assert time_constant(time, current, EDGE) == pytest.approx(20e-6, rel=0.005)


def test_fit_does_not_depend_on_sample_spacing():
    even = np.linspace(0, 200e-6, 2001)
    crowded = np.union1d(np.linspace(0, 90e-6, 9001), np.linspace(90e-6, 200e-6, 1101))
    taus = []
    for time in (even, crowded):
        x = np.clip(time - EDGE, 0, None)
        taus.append(fit_exponential(time, 1 - 0.5 * np.exp(-x / 12e-6) - 0.5 * np.exp(-x / 40e-6),
                                    EDGE + 20e-6, EDGE + 160e-6)[2])
    # an unweighted fit moves by about 5% here
    assert taus[0] == pytest.approx(taus[1], rel=1e-3)


@pytest.mark.parametrize("fast", [2e-6, 3e-6])
@pytest.mark.parametrize("direction", [1, -1])
def test_fast_pole_is_skipped_by_the_late_start(fast, direction):
    time = uneven_axis()
    current = step(time, 20e-6, fast=fast, fast_share=0.3, direction=direction)
    assert time_constant(time, current, EDGE) == pytest.approx(20e-6, rel=0.02)

    # starting the fit 2 us after the edge is pulled off by the fast pole
    early = fit_exponential(time, current, EDGE + 2e-6, EDGE + 160e-6)[2]
    assert abs(early / 20e-6 - 1) > 0.02


def test_two_slow_poles_disagree():
    time = uneven_axis()
    x = np.clip(time - EDGE, 0, None)
    current = 30e-9 + 6e-9 * (1 - 0.5 * np.exp(-x / 12e-6) - 0.5 * np.exp(-x / 40e-6))
    assert time_constant(time, current, EDGE) is None


@pytest.mark.parametrize("direction", [1, -1])
def test_departure_of_the_repeat_fit(direction):
    time = uneven_axis()
    tau, departure = checked_fit(time, step(time, 20e-6, direction=direction), EDGE)
    assert tau == pytest.approx(20e-6, rel=0.005)
    assert abs(departure) < 0.1

    # the slower pole weighs more in the later window, whichever way the light steps
    x = np.clip(time - EDGE, 0, None)
    current = 30e-9 + direction * 6e-9 * (1 - 0.5 * np.exp(-x / 12e-6) - 0.5 * np.exp(-x / 40e-6))
    tau, departure = checked_fit(time, current, EDGE)
    early = fit_exponential(time, current, EDGE + 20e-6, EDGE + 160e-6)[2]
    late = fit_exponential(time, current, EDGE + 30e-6, EDGE + 160e-6)[2]
    assert tau is None
    assert departure == pytest.approx(100 * (late / early - 1), rel=1e-6)
    assert departure > 2


def test_fit_refuses_few_points_and_no_decay():
    time = uneven_axis()
    with pytest.raises(MeasureError, match="fewer than 20"):
        fit_exponential(time, step(time, 20e-6), EDGE + 20e-6, EDGE + 22e-6)

    rng = np.random.default_rng(RNG_SEED)
    flat = 30e-9 * (1 + 1e-4 * rng.standard_normal(time.size))
    with pytest.raises(MeasureError, match="no decay"):
        fit_exponential(time, flat, EDGE + 20e-6, EDGE + 160e-6)
    with pytest.raises(MeasureError, match="no decay"):
        fit_exponential(time, np.full(time.size, 30e-9), EDGE + 20e-6, EDGE + 160e-6)
    assert time_constant(time, flat, EDGE) is None
    assert checked_fit(time, flat, EDGE) == (None, None)


@pytest.mark.parametrize("before, after", [(30e-9, 36e-9), (100e-9, 10e-9)])
def test_edge_time_both_directions(before, after):
    time = np.linspace(0, 50e-6, 501)
    light = np.interp(time, [12.3e-6, 12.5e-6], [before, after])
    assert edge_time(time, light) == pytest.approx(12.4e-6, abs=1e-12)


def test_edge_time_refuses_two_steps_and_no_step():
    time = np.linspace(0, 50e-6, 501)
    twice = np.interp(time, [10e-6, 10.1e-6, 20e-6, 20.1e-6, 30e-6, 30.1e-6], [10e-9, 100e-9, 100e-9, 10e-9, 10e-9, 100e-9])
    with pytest.raises(MeasureError, match="3 times"):
        edge_time(time, twice)
    pulse = np.interp(time, [10e-6, 10.1e-6, 20e-6, 20.1e-6], [10e-9, 100e-9, 100e-9, 10e-9])
    with pytest.raises(MeasureError, match="does not step"):
        edge_time(time, pulse)
    with pytest.raises(MeasureError, match="does not step"):
        edge_time(time, np.full(time.size, 30e-9) + np.where(time > 20e-6, 1e-9, 0))
