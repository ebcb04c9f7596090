import numpy as np

from ledrail import LedrailError


def check_trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise LedrailError(f"time and waveform differ in shape ({time.shape} against {values.shape})")
    if time.size < 2:
        raise LedrailError(f"waveform has {time.size} points, at least 2 are needed")
    if np.any(np.diff(time) < 0):
        raise LedrailError("time is not monotonic")
    return time, values


def window(time, values, start, stop):
    """Samples inside [start, stop], with the waveform interpolated onto both ends."""
    time, values = check_trace(time, values)
    if start is None:
        start = time[0]
    if stop is None:
        stop = time[-1]
    if not stop > start:
        raise LedrailError(f"empty window [{start:g}, {stop:g}] s")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise LedrailError(
            f"window [{start:g}, {stop:g}] s lies outside the data [{time[0]:g}, {time[-1]:g}] s"
        )
    start = max(start, time[0])
    stop = min(stop, time[-1])

    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped_values = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return clipped_time, clipped_values


def integral(time, values):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2))


def average(time, y, start, stop):
    clipped_time, clipped_values = window(time, y, start, stop)
    return integral(clipped_time, clipped_values) / (clipped_time[-1] - clipped_time[0])


def drift(time, y, start, stop):
    """Mean over the second half of [start, stop] less the mean over the first half."""
    middle = 0.5 * (start + stop)
    return average(time, y, middle, stop) - average(time, y, start, middle)


SETTLED_V = 1e-3   # the two halves of a judged window agree within this (V)


def unsettled(drift_mv, start, stop):
    """The miss of a judged window whose halves differ by more than SETTLED_V, if they do."""
    if abs(drift_mv) > 1e3 * SETTLED_V:
        return [f"OUT moves {drift_mv:+.2f} mV between the halves of {1e6 * start:g} to {1e6 * stop:g} us, "
                f"more than {1e3 * SETTLED_V:g} mV, so it has not settled"]
    return []


def efficiency_pct(p_out, p_in):
    if not p_in > 0:
        raise LedrailError(f"input power must be positive, got {p_in:g} W (check the supply current sign)")
    return 100.0 * p_out / p_in


def negative_charge(time, i, start, stop):
    """Charge carried while the current is negative, returned as a positive number of coulombs."""
    clipped_time, clipped_current = window(time, i, start, stop)

    # add the zero crossings so that the trapezoids stay exact for a piecewise-linear current
    left, right = clipped_current[:-1], clipped_current[1:]
    crossing = np.nonzero(left * right < 0)[0]
    fraction = left[crossing] / (left[crossing] - right[crossing])
    crossing_time = clipped_time[crossing] + fraction * (clipped_time[crossing + 1] - clipped_time[crossing])
    order = np.argsort(np.concatenate((clipped_time, crossing_time)), kind="stable")
    full_time = np.concatenate((clipped_time, crossing_time))[order]
    full_current = np.concatenate((clipped_current, np.zeros(crossing.size)))[order]

    return -integral(full_time, np.minimum(full_current, 0.0))
