import numpy as np
import pytest

from ledrail import LedrailError
from ledrail.ripple import peak_to_peak

PERIOD = 20e-9


def triangles(amplitudes, start=10e-9, step=0.1e-9):
    """A triangle of the given peak-to-peak height in each period, zero at every period boundary."""
    time = np.arange(0, start + len(amplitudes) * PERIOD + 5e-9, step)
    phase = (time - start) / PERIOD
    cycle = np.clip(np.floor(phase).astype(int), 0, len(amplitudes) - 1)
    shape = 1 - np.abs(2 * (phase - np.floor(phase)) - 1)
    inside = (phase >= 0) & (phase < len(amplitudes))
    v = 3.3 + np.where(inside, np.asarray(amplitudes)[cycle] * shape, 0.0)
    return time, v


@pytest.mark.parametrize("amplitudes", [(0.03, 0.01, 0.02), (0.01, 0.02, 0.03), (0.01, 0.03, 0.02)])
def test_worst_period_in_any_position(amplitudes):
    time, v = triangles(amplitudes)
    assert peak_to_peak(time, v, PERIOD, 10e-9, 70e-9) == pytest.approx(0.03, abs=1e-9)


def test_trailing_part_period_is_left_out():
    time, v = triangles((0.01, 0.02, 0.03))
    # the window holds two and a half periods, so the 30 mV one is cut
    assert peak_to_peak(time, v, PERIOD, 10e-9, 60e-9) == pytest.approx(0.02, abs=1e-9)


def test_ramp_is_interpolated_at_boundaries():
    # samples every 7 ns never meet the boundaries at 3, 23, 43 and 63 ns
    time = np.arange(0, 71e-9, 7e-9)
    v = 1e6 * time
    assert peak_to_peak(time, v, PERIOD, 3e-9, 63e-9) == pytest.approx(0.02, rel=1e-9)


def test_falling_step_inside_one_period():
    time = np.array([0, 10e-9, 25e-9, 25.1e-9, 40e-9, 60e-9])
    v = np.array([3.3, 3.3, 3.3, 3.25, 3.25, 3.25])
    assert peak_to_peak(time, v, PERIOD, 0, 60e-9) == pytest.approx(0.05, abs=1e-12)


def test_errors():
    time, v = triangles((0.01, 0.02))
    with pytest.raises(LedrailError, match="shorter than one 2e-08 s period"):
        peak_to_peak(time, v, PERIOD, 10e-9, 25e-9)
    with pytest.raises(LedrailError, match="outside the data"):
        peak_to_peak(time, v, PERIOD, 10e-9, 200e-9)
    with pytest.raises(LedrailError, match="outside the data"):
        peak_to_peak(time, v, PERIOD, -30e-9, 10e-9)
    with pytest.raises(LedrailError, match="empty window"):
        peak_to_peak(time, v, PERIOD, 30e-9, 10e-9)
    with pytest.raises(LedrailError, match="period must be positive"):
        peak_to_peak(time, v, 0.0, 10e-9, 50e-9)
    with pytest.raises(LedrailError, match="differ in shape"):
        peak_to_peak(time, v[:-1], PERIOD, 10e-9, 50e-9)
