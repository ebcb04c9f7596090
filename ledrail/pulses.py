import numpy as np

from ledrail import LedrailError
from ledrail.power import check_trace


def crossings(time, v, threshold, rising):
    """Times where v crosses threshold upwards (rising) or downwards, interpolated."""
    time, v = check_trace(time, v)
    above = v >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def high_pulses(time, v, threshold):
    """Every whole high pulse as (start, stop); pulses cut by the ends of the data are left out."""
    rises = crossings(time, v, threshold, True)
    falls = crossings(time, v, threshold, False)
    pulses = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            pulses.append((float(start), float(later[0])))
    return pulses


def shortest_pulse(time, v, threshold, enable=None):
    """Shortest whole high pulse, counting only pulses during which enable stays above threshold."""
    pulses = high_pulses(time, v, threshold)
    if enable is not None:
        time, enable = check_trace(time, enable)
        kept = []
        for start, stop in pulses:
            inside = (time >= start) & (time <= stop)
            levels = np.concatenate((np.interp([start, stop], time, enable), enable[inside]))
            if np.all(levels >= threshold):
                kept.append((start, stop))
        pulses = kept
    if not pulses:
        raise LedrailError("no whole high pulse in the waveform")
    return min(stop - start for start, stop in pulses)
