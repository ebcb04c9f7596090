import numpy as np

from ledrail import LedrailError
from ledrail.power import check_trace, window
from ledrail.pulses import crossings


def low_stretches(time, level, threshold):
    """Every stretch where level lies below threshold, as (fall, rise); rise is None if it never rises."""
    time, level = check_trace(time, level)
    falls = crossings(time, level, threshold, False)
    rises = crossings(time, level, threshold, True)
    stretches = []
    if level[0] < threshold:
        later = rises[rises > time[0]]
        stretches.append((float(time[0]), float(later[0]) if later.size else None))
    for fall in falls:
        later = rises[rises > fall]
        stretches.append((float(fall), float(later[0]) if later.size else None))
    return stretches


def highest(time, traces, start, stop):
    """Highest value of any trace inside [start, stop]."""
    if not traces:
        raise LedrailError("no traces to search")
    return max(float(np.max(window(time, trace, start, stop)[1])) for trace in traces)


def rail_return(time, out, v2, vdd, fall, release):
    """Largest OUT - V2 and V2 - VDD from an EN fall to the next release, and both at the release."""
    time, out = check_trace(time, out)
    v2 = check_trace(time, v2)[1]
    vdd = check_trace(time, vdd)[1]
    upper = window(time, out - v2, fall, release)[1]
    lower = window(time, v2 - vdd, fall, release)[1]
    return float(np.max(upper)), float(np.max(lower)), float(upper[-1]), float(lower[-1])


def kept_windows(start, stop, excluded):
    """[start, stop] with the excluded stretches cut out, as a list of windows."""
    if not stop > start:
        raise LedrailError(f"empty window [{start:g}, {stop:g}] s")
    windows = []
    position = start
    for low, high in sorted(excluded):
        if high <= position or low >= stop:
            continue
        if low > position:
            windows.append((position, low))
        position = max(position, high)
    if position < stop:
        windows.append((position, stop))
    return windows


def settle_time(time, deviation, band, start, stop=None):
    """Time from start after which |deviation| stays within band up to stop (the end of the data if None),
    or None if it ends outside."""
    time, deviation = window(time, deviation, start, stop)
    outside = np.abs(deviation) > band
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    edge = np.copysign(band, deviation[last])
    fraction = (edge - deviation[last]) / (deviation[last + 1] - deviation[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)
