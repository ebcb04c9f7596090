import numpy as np
import pytest

from ledrail import LedrailError
from ledrail.pulses import crossings, high_pulses, shortest_pulse


def square(edges, end=100.0, step=0.01):
    time = np.arange(0.0, end + step / 2, step)
    level = np.zeros_like(time)
    for start, stop in edges:
        level[(time >= start) & (time < stop)] = 1.0
    return time, level


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, v, 0.25, True) == pytest.approx([0.25])
    assert crossings(time, v, 0.25, False) == pytest.approx([2.75])


def test_pulses_in_order_and_cut_ones_dropped():
    time, v = square([(10, 30), (50, 55), (90, 200)])
    pulses = high_pulses(time, v, 0.5)
    assert [round(stop - start, 1) for start, stop in pulses] == [20.0, 5.0]


@pytest.mark.parametrize("edges", [[(10, 15), (40, 60)], [(10, 30), (40, 45)]])
def test_shortest_either_order(edges):
    time, v = square(edges)
    assert shortest_pulse(time, v, 0.5) == pytest.approx(5.0, abs=0.02)


def test_enable_drops_pulse_cut_by_park():
    time, v = square([(10, 12), (40, 60)])
    _, enable = square([(0, 11), (20, 100)])
    assert shortest_pulse(time, v, 0.5, enable) == pytest.approx(20.0, abs=0.02)
    assert shortest_pulse(time, v, 0.5) == pytest.approx(2.0, abs=0.02)


def test_no_pulse_fails():
    time, v = square([(50, 200)])
    with pytest.raises(LedrailError, match="no whole high pulse"):
        shortest_pulse(time, v, 0.5)


def test_garbled_trace_fails():
    with pytest.raises(LedrailError, match="differ in shape"):
        high_pulses(np.arange(5.0), np.zeros(4), 0.5)
