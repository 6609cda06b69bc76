import numpy as np
import pytest

from make_cases import onset_wave
from measure import MeasureError
from measure.metrics import (edge_excess_pct, onset_ratio, settle_time, settled, sigma_pct,
                             supply_power_uw, window_mean, worst_ratio)

EDGE = 10e-6


def axis():
    return np.unique(np.concatenate((np.linspace(0, 150e-6, 700), [EDGE, EDGE + 50e-9])))


@pytest.mark.parametrize("low, high", [(10e-9, 60e-9), (60e-9, 10e-9)])
def test_onset_ratio_up_and_down(low, high):
    time = axis()
    assert onset_ratio(time, onset_wave(time, low, high, 2.5, edge=EDGE), EDGE) == pytest.approx(2.5, rel=1e-3)


def test_onset_ratio_refuses_no_change():
    time = axis()
    with pytest.raises(MeasureError, match="1%"):
        onset_ratio(time, onset_wave(time, 30e-9, 30.1e-9, 2.5, edge=EDGE), EDGE)


def test_means():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    ramp = 2 * time + 1
    assert window_mean(time, ramp, 0.5, 3.5) == pytest.approx(5.0)
    assert settled(time, ramp, 2.0) == pytest.approx(7.0)
    with pytest.raises(MeasureError, match="not inside"):
        window_mean(time, ramp, -1.0, 2.0)


def test_worst_ratio_either_order():
    assert worst_ratio([15e-6, 22e-6, 18e-6]) == pytest.approx(22 / 15)
    assert worst_ratio([22e-6, 15e-6, 18e-6]) == pytest.approx(22 / 15)
    with pytest.raises(MeasureError):
        worst_ratio([1.0, -1.0])


def test_edge_excess_pct():
    assert edge_excess_pct(40e-9, 30e-9) == pytest.approx(100 / 3)
    assert edge_excess_pct(30e-9, 40e-9) == pytest.approx(-25.0)
    with pytest.raises(MeasureError):
        edge_excess_pct(-40e-9, 30e-9)


def test_sigma_pct():
    assert sigma_pct([9.0, 10.0, 11.0]) == pytest.approx(10.0)
    with pytest.raises(MeasureError, match="at least 3"):
        sigma_pct([9.0, 11.0])


def test_supply_power():
    time = np.linspace(0, 100e-6, 101)
    volts = np.full(time.size, 1.2)
    pairs = [(volts, np.where(time < 40e-6, 20e-6, 5e-6)), (volts, np.full(time.size, 0.5e-6))]
    assert supply_power_uw(time, pairs, 50e-6, 100e-6) == pytest.approx(6.6, rel=1e-3)
    with pytest.raises(MeasureError, match="negative"):
        supply_power_uw(time, [(volts, np.full(time.size, -5e-6))], 50e-6, 100e-6)


def test_settle_time():
    time = np.linspace(0, 100e-6, 20001)
    current = 1e-6 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / 5e-6))
    assert settle_time(time, current, 1e-6, 0.02, 10e-6) == pytest.approx(5e-6 * np.log(50), rel=1e-4)

    # never inside the band at the end
    ringing = 1e-6 * (1 + 0.1 * np.cos(2 * np.pi * (time - time[-1]) / 20e-6))
    assert settle_time(time, ringing, 1e-6, 0.02, 10e-6) is None

    # a flat zero settles at once, which is why the startup post checks vr as well
    assert settle_time(time, np.zeros(time.size), 0.0, 0.02, 10e-6) == 0.0
