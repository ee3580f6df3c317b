import numpy as np
import pytest

from measure.overshoot import overshoot_pct

VDD = 0.7


def pulse(peak, trough):
    t = np.linspace(0.0, 2e-9, 2001)
    times = [0.0, 0.2e-9, 0.22e-9, 0.3e-9, 0.4e-9, 1.2e-9, 1.22e-9, 1.3e-9, 1.4e-9, 2e-9]
    values = [0.0, 0.0, peak, VDD, VDD, VDD, trough, 0.0, 0.0, 0.0]
    return t, np.interp(t, times, values)


def test_overshoot_worse():
    t, v = pulse(VDD + 0.07, -0.035)
    assert overshoot_pct(t, v, 0.0, VDD) == pytest.approx(10.0, abs=1e-9)


def test_undershoot_worse():
    t, v = pulse(VDD + 0.035, -0.084)
    assert overshoot_pct(t, v, 0.0, VDD) == pytest.approx(12.0, abs=1e-9)


def test_offset_levels():
    t, v = pulse(VDD + 0.035, -0.084)
    assert overshoot_pct(t, v + 0.1, 0.1, VDD + 0.1) == pytest.approx(12.0, abs=1e-9)


def test_no_overshoot():
    t, v = pulse(VDD, 0.0)
    assert overshoot_pct(t, v, 0.0, VDD) == 0.0
    t, v = pulse(0.6, 0.05)
    assert overshoot_pct(t, 0.9 * v, 0.0, VDD) == 0.0


def test_window():
    t, v = pulse(VDD + 0.07, -0.035)
    assert overshoot_pct(t, v, 0.0, VDD, t0=1e-9) == pytest.approx(5.0, abs=1e-9)
    assert overshoot_pct(t, v, 0.0, VDD, t1=1e-9) == pytest.approx(10.0, abs=1e-9)


def test_bad_input():
    t, v = pulse(VDD + 0.07, -0.035)
    with pytest.raises(ValueError):
        overshoot_pct(t, v, VDD, 0.0)
    with pytest.raises(ValueError):
        overshoot_pct(t, v, 0.0, 0.0)
    with pytest.raises(ValueError):
        overshoot_pct(t, np.full_like(t, 0.2), 0.0, VDD)
    with pytest.raises(ValueError):
        overshoot_pct([], [], 0.0, VDD)
    with pytest.raises(ValueError):
        overshoot_pct(t, v[1:], 0.0, VDD)
    with pytest.raises(ValueError):
        overshoot_pct(t, np.where(t > 1e-9, np.nan, v), 0.0, VDD)
    with pytest.raises(ValueError):
        overshoot_pct(t, v, None, VDD)
    with pytest.raises(ValueError):
        overshoot_pct(t, v, 0.0, VDD, t0=3e-9)
