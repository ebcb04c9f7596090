import numpy as np
import pytest

from ledrail import LedrailError
from ledrail.power import average, drift, efficiency_pct, negative_charge


def test_average_of_ramp_with_interpolated_ends():
    time = np.arange(0, 11.0)
    y = 2.0 * time
    # the window ends between samples, and the mean of a ramp is its midpoint value
    assert average(time, y, 2.5, 7.5) == pytest.approx(10.0, rel=1e-12)
    assert average(time, y, 0, 10) == pytest.approx(10.0, rel=1e-12)


def test_average_uses_trapezoids():
    time = np.arange(0, 11.0)
    y = np.where(time <= 5, 1.0, 0.0)
    assert average(time, y, 0, 10) == pytest.approx(0.55, rel=1e-12)
    assert average(time, y[::-1], 0, 10) == pytest.approx(0.55, rel=1e-12)
    assert average(time, y, 0, 5) == pytest.approx(1.0, rel=1e-12)
    assert average(time, y, 6, 10) == pytest.approx(0.0, abs=1e-15)
    # half way down the 5 s to 6 s edge the waveform is 0.5
    assert average(time, y, 5.5, 6.5) == pytest.approx(0.125, rel=1e-12)


def test_average_of_supply_current_keeps_sign():
    time = np.linspace(0, 20e-9, 201)
    current = -1e-4 * (1 + 0.5 * np.sin(2 * np.pi * time / 20e-9))
    assert average(time, current, 0, 20e-9) == pytest.approx(-1e-4, rel=1e-6)


def test_efficiency():
    assert efficiency_pct(0.33e-3, 0.5e-3) == pytest.approx(66.0, rel=1e-12)
    assert efficiency_pct(0.5e-3, 0.33e-3) == pytest.approx(151.515151, rel=1e-6)
    with pytest.raises(LedrailError, match="input power must be positive, got 0 W"):
        efficiency_pct(1e-4, 0.0)
    with pytest.raises(LedrailError, match="input power must be positive, got -0.0005 W"):
        efficiency_pct(1e-4, -0.5e-3)


def test_negative_charge_splits_at_zero_crossings():
    time = np.array([0.0, 1.0, 2.0])
    # the current dips to -1 A between its crossings at 0.5 s and 1.5 s
    assert negative_charge(time, np.array([1.0, -1.0, 1.0]), 0, 2) == pytest.approx(0.5, rel=1e-12)
    assert negative_charge(time, np.array([-1.0, 1.0, -1.0]), 0, 2) == pytest.approx(0.5, rel=1e-12)
    assert negative_charge(time, np.array([1.0, 3.0, 1.0]), 0, 2) == 0.0
    assert negative_charge(time, np.array([-2.0, -2.0, -2.0]), 0.5, 1.5) == pytest.approx(2.0, rel=1e-12)


def test_negative_charge_of_reverse_pulses():
    time = np.linspace(0, 40e-9, 4001)
    current = np.full(time.size, 2e-4)
    current[(time > 10e-9) & (time < 11e-9)] = -2e-3
    current[(time > 30e-9) & (time < 30.5e-9)] = -4e-3
    # the reverse charge is 2 pC for each pulse
    assert negative_charge(time, current, 0, 40e-9) == pytest.approx(4e-12, rel=0.02)
    assert negative_charge(time, current, 20e-9, 40e-9) == pytest.approx(2e-12, rel=0.02)


def test_window_errors():
    time = np.arange(0, 11.0)
    y = np.ones(11)
    with pytest.raises(LedrailError, match=r"empty window \[5, 5\]"):
        average(time, y, 5, 5)
    with pytest.raises(LedrailError, match="outside the data"):
        average(time, y, 5, 12)
    with pytest.raises(LedrailError, match=r"empty window \[6, 2\]"):
        negative_charge(time, y, 6, 2)
    with pytest.raises(LedrailError, match="outside the data"):
        negative_charge(time, y, -1, 2)
    with pytest.raises(LedrailError, match="at least 2 are needed"):
        average(time[:1], y[:1], 0, 1)


def test_drift_of_a_ramp_is_half_the_window_times_its_slope():
    time = np.linspace(0, 1e-6, 1001)
    rising = 3.0 + 2e3 * time            # 2 mV per us
    assert drift(time, rising, 0.2e-6, 0.6e-6) == pytest.approx(0.4e-3, rel=1e-9)
    assert drift(time, rising[::-1], 0.2e-6, 0.6e-6) == pytest.approx(-0.4e-3, rel=1e-9)
    assert drift(time, np.full_like(time, 3.0), 0.2e-6, 0.6e-6) == pytest.approx(0.0, abs=1e-15)


def test_drift_outside_the_data_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(LedrailError, match="outside the data"):
        drift(time, time, 0.5e-6, 1.5e-6)
