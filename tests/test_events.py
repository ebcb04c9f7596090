import numpy as np
import pytest

from ledrail import LedrailError
from ledrail.events import highest, kept_windows, low_stretches, rail_return
from test_pulses import square


def enable_with(lows):
    time, level = square(lows)
    return time, 1.0 - level


def test_low_stretches_in_order():
    time, enable = enable_with([(10, 12), (40, 70)])
    stretches = low_stretches(time, enable, 0.5)
    assert [(round(fall, 1), round(rise, 1)) for fall, rise in stretches] == [(10.0, 12.0), (40.0, 70.0)]


def test_low_at_start_and_never_raised():
    time, enable = enable_with([(0, 5), (90, 200)])
    stretches = low_stretches(time, enable, 0.5)
    assert stretches[0] == (0.0, pytest.approx(5.0, abs=0.01))
    assert stretches[1][0] == pytest.approx(90.0, abs=0.01)
    assert stretches[1][1] is None


def test_highest_inside_window_only():
    time = np.linspace(0.0, 10.0, 1001)
    first = np.where(time < 5, 0.3, 0.0)
    second = np.where((time > 6) & (time < 7), 0.1, 0.0)
    assert highest(time, [first, second], 5.5, 10.0) == pytest.approx(0.1)
    assert highest(time, [second, first], 0.0, 10.0) == pytest.approx(0.3)


def test_rail_return_peaks_and_rest():
    time = np.linspace(0.0, 10.0, 1001)
    vdd = np.full_like(time, 1.2)
    v2 = 2.4 - 0.1 * time
    out = np.where(time < 2, 3.6, 3.6 - 0.2 * time)
    upper, lower, upper_rest, lower_rest = rail_return(time, out, v2, vdd, 1.0, 6.0)
    assert upper == pytest.approx(1.4, abs=0.002)
    assert lower == pytest.approx(1.1, abs=1e-6)
    assert upper_rest == pytest.approx((3.6 - 1.2) - (2.4 - 0.6), abs=1e-6)
    assert lower_rest == pytest.approx(2.4 - 0.6 - 1.2, abs=1e-6)


def test_rail_return_sign():
    time = np.linspace(0.0, 1.0, 11)
    vdd = np.full_like(time, 1.2)
    upper, lower, _, _ = rail_return(time, np.full_like(time, 1.0), np.full_like(time, 2.0), vdd, 0.0, 1.0)
    assert upper == pytest.approx(-1.0)
    assert lower == pytest.approx(0.8)


@pytest.mark.parametrize("excluded", [[(2, 3), (5, 7)], [(5, 7), (2, 3)]])
def test_kept_windows_either_order(excluded):
    assert kept_windows(0, 10, excluded) == [(0, 2), (3, 5), (7, 10)]


def test_kept_windows_overlap_and_edges():
    assert kept_windows(1, 10, [(0, 2), (1.5, 4), (9, 12)]) == [(4, 9)]
    assert kept_windows(0, 10, []) == [(0, 10)]


def test_garbled_inputs_fail():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(LedrailError):
        low_stretches(time, time[:5], 0.5)
    with pytest.raises(LedrailError):
        highest(time, [], 0.0, 1.0)
    with pytest.raises(LedrailError):
        rail_return(time, time, time[:3], time, 0.0, 1.0)
    with pytest.raises(LedrailError):
        kept_windows(5, 5, [])
