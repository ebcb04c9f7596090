import math

import numpy as np

from ledrail import LedrailError
from ledrail.power import check_trace, window


def peak_to_peak(time, v, period, start, stop):
    """Worst peak-to-peak swing of any whole period in [start, stop], in volts."""
    time, v = check_trace(time, v)
    if not period > 0:
        raise LedrailError(f"period must be positive, got {period:g} s")
    if not stop > start:
        raise LedrailError(f"empty window [{start:g}, {stop:g}] s")
    cycles = math.floor((stop - start) / period * (1 + 1e-9))
    if cycles < 1:
        raise LedrailError(
            f"window [{start:g}, {stop:g}] s is shorter than one {period:g} s period"
        )

    worst = None
    for cycle in range(cycles):
        begin = start + cycle * period
        _, values = window(time, v, begin, min(begin + period, stop))
        swing = float(np.max(values) - np.min(values))
        if worst is None or swing > worst:
            worst = swing
    return worst
