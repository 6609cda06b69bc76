import math

import numpy as np
import pytest

from measure import MeasureError
from measure.bias_start import measure, off_current, restart

UT_LN8 = 0.025852 * math.log(8)


def reference(start, tau, final=200e-9, length=100e-6):
    time = np.linspace(0, length, 2001)
    iref = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    vr = np.full_like(time, 1.25 * UT_LN8)
    return time, iref, vr


def test_restart_time_of_a_known_rise():
    time, iref, vr = reference(10e-6, 2e-6)
    settle, current, ratio = restart(time, iref, vr, 10e-6, UT_LN8)
    # 2% band of an exponential: tau ln 50
    assert settle == pytest.approx(2e-6 * math.log(50), rel=0.02)
    assert current == pytest.approx(200e-9, rel=1e-3)
    assert ratio == pytest.approx(1.25, rel=1e-6)


def test_slower_restart_reads_longer():
    time, iref, vr = reference(10e-6, 4e-6)
    slow = restart(time, iref, vr, 10e-6, UT_LN8)[0]
    time, iref, vr = reference(10e-6, 2e-6)
    fast = restart(time, iref, vr, 10e-6, UT_LN8)[0]
    assert slow == pytest.approx(2 * fast, rel=0.03)


def test_dead_reference_gives_no_time():
    time, iref, vr = reference(10e-6, 2e-6)
    settle, _, ratio = restart(time, iref, 0.1 * vr, 10e-6, UT_LN8)
    assert settle is None and ratio < 1.15


def test_late_settling_gives_no_time():
    time, iref, vr = reference(60e-6, 10e-6)
    assert restart(time, iref, vr, 60e-6, UT_LN8)[0] is None


def test_off_current_before_the_edge():
    time = np.linspace(0, 100e-6, 1001)
    en = np.where(time < 60e-6, 0.0, 1.2)
    supply = np.where(time < 60e-6, 4e-9, 440e-9)
    assert off_current(time, en, supply) == pytest.approx(4e-9, rel=1e-6)


def test_off_current_needs_an_edge():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        off_current(time, np.full_like(time, 1.2), np.full_like(time, 4e-9))


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasureError, match="missing file"):
        measure()


def test_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "bias_start_fast.dat").write_text("time vdd en iref vr ibias istart\n0 0 0 x 0 0 0\n")
    with pytest.raises(MeasureError):
        measure()
