from dataclasses import dataclass

import numpy as np

from ledrail import LedrailError
from ledrail.events import settle_time
from ledrail.power import average, check_trace, drift, unsettled
from ledrail.pulses import crossings

OUT_PER_VREF = 5
PERIOD = 20e-9                 # clock period, the span of the ripple average
SETTLED_WINDOW = 0.4e-6        # end of each load level, and before the first step
SETTLED_GUARD = PERIOD         # between a settled window and the next load edge
RECOVER_BAND = 0.01            # of the setpoint
RING_BAND = 1e-3               # V past the settled value on each side before a crossing counts
LEAST_EXCURSION = 1e-3         # V, below this an overshoot ratio means nothing
LEAST_STEP_UA = 1.0
FLAT_UA = 1e-6                 # iset between two samples of one level


@dataclass
class LoadStep:
    time: float
    before_ua: float
    after_ua: float

    @property
    def up(self):
        return self.after_ua > self.before_ua


@dataclass
class StepResponse:
    step: LoadStep
    before: float              # settled OUT before the step (V)
    after: float               # settled OUT at the end of the new level (V)
    extreme: float             # farthest averaged OUT after the step (V)
    excursion: float           # distance of the extreme from after (V)
    overshoot: float | None    # farthest past after on the way back, over the excursion
    recover: float | None      # s, None if it never came within the band
    end_error: float           # averaged OUT less the setpoint where the level ends (V)
    rings: int

    @property
    def droop(self):
        return self.before - self.extreme


def load_steps(time, load):
    """Every change of the load's level by LEAST_STEP_UA or more, timed where it passes halfway."""
    time, load = check_trace(time, load)
    moving = np.abs(np.diff(load)) > FLAT_UA
    steps = []
    index = 0
    while index < moving.size:
        if not moving[index]:
            index += 1
            continue
        first = index
        while index < moving.size and moving[index]:
            index += 1
        before, after = float(load[first]), float(load[index])
        if abs(after - before) < LEAST_STEP_UA:
            continue
        middle = crossings(time[first:index + 1], load[first:index + 1], 0.5 * (before + after), after > before)
        if middle.size == 0:
            raise LedrailError(f"the load edge at {1e6 * time[first]:g} us does not pass halfway between "
                               f"{before:g} and {after:g} uA")
        steps.append(LoadStep(float(middle[0]), before, after))
    return steps


def ripple_average(time, values, start, stop, period=PERIOD):
    """The waveform averaged over one period centred on each sample in [start, stop]."""
    time, values = check_trace(time, values)
    half = 0.5 * period
    if not stop > start:
        raise LedrailError(f"empty window [{start:g}, {stop:g}] s")
    if start - half < time[0] or stop + half > time[-1]:
        raise LedrailError(f"window [{start:g}, {stop:g}] s and its half period lie outside the data "
                           f"[{time[0]:g}, {time[-1]:g}] s")

    # Exact integral of the linear interpolation, up to any point
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))

    def integral_to(points):
        index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
        level = np.interp(points, time, values)
        return running[index] + (points - time[index]) * (values[index] + level) / 2

    inside = time[(time > start) & (time < stop)]
    points = np.unique(np.concatenate(([start], inside, [stop])))
    return points, (integral_to(points + half) - integral_to(points - half)) / period


def count_rings(deviation, band=RING_BAND):
    """Crossings of zero that swing at least band past it on each side, from the first sample's side."""
    side = np.sign(deviation[0])
    count = 0
    for value in deviation:
        if side >= 0 and value < -band or side <= 0 and value > band:
            count += side != 0
            side = np.sign(value)
    return int(count)


def respond(time, out, step, stop, before, after, setpoint):
    """Figures of one step, from the step until one guard before the next load edge or the end of the data."""
    points, averaged = ripple_average(time, out, step.time, min(stop - SETTLED_GUARD, time[-1] - PERIOD / 2))
    position = int(np.argmin(averaged) if step.up else np.argmax(averaged))
    extreme = float(averaged[position])
    excursion = abs(extreme - after)

    # Past the settled value on the far side from the extreme
    beyond = (averaged[position:] - after) * (1 if step.up else -1)
    overshoot = max(0.0, float(np.max(beyond))) / excursion if excursion >= LEAST_EXCURSION else None

    band = RECOVER_BAND * setpoint
    recover = settle_time(points, averaged - setpoint, band, step.time)
    rings = count_rings(averaged[position:] - after)
    return StepResponse(step, before, after, extreme, excursion, overshoot, recover,
                        float(averaged[-1] - setpoint), rings)


@dataclass
class Regulation:
    figures: dict
    responses: list
    misses: list


def measure(time, out, steps, setpoint):
    """Error, ripple and step figures of a chained regulated run. The window before the first step
    is full load and the end of the last level is no load."""
    time, out = check_trace(time, out)
    if not steps:
        raise LedrailError("no load step")
    if not setpoint > 0:
        raise LedrailError(f"setpoint must be positive, got {setpoint:g} V")
    times = [step.time for step in steps]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise LedrailError("load steps out of order")
    if times[-1] >= time[-1]:
        raise LedrailError(f"the load step at {1e6 * times[-1]:g} us has no data after it")

    # Settled windows: before the first step, then the end of every level
    ends = times[1:] + [float(time[-1])]
    for start, stop in zip(times, ends):
        if stop - SETTLED_GUARD - SETTLED_WINDOW <= start + PERIOD:
            raise LedrailError(f"the level after the step at {1e6 * start:g} us lasts {1e6 * (stop - start):g} us, "
                               f"not longer than its {1e6 * SETTLED_WINDOW:g} us settled window")
    windows = [(stop - SETTLED_GUARD - SETTLED_WINDOW, stop - SETTLED_GUARD) for stop in [times[0]] + times[1:]]
    windows.append((time[-1] - SETTLED_WINDOW, float(time[-1])))
    levels = [average(time, out, start, stop) for start, stop in windows]
    misses = []
    for start, stop in windows:
        misses += unsettled(1e3 * drift(time, out, start, stop), start, stop)

    figures = {"setpoint_v": setpoint}
    full = 100 * (levels[0] - setpoint) / setpoint
    none = 100 * (levels[-1] - setpoint) / setpoint
    figures["error_full_pct"] = full
    figures["error_none_pct"] = none
    figures["error_pct"] = max(abs(full), abs(none))

    # Peak to peak over the whole window, so that a slow limit cycle counts as well as the clock's ripple
    swings = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        samples = np.concatenate((out[inside], np.interp([start, stop], time, out)))
        swings.append(float(np.max(samples) - np.min(samples)))
    figures["ripple_mv"] = 1e3 * max(swings)

    responses = [respond(time, out, step, stop, levels[index], levels[index + 1], setpoint)
                 for index, (step, stop) in enumerate(zip(steps, ends))]
    ups = [response for response in responses if response.step.up]
    if not ups:
        raise LedrailError("no load step up, so no droop")
    figures["droop_mv"] = 1e3 * max(response.droop for response in ups)

    ratios = [response.overshoot for response in responses if response.overshoot is not None]
    if ratios:
        figures["overshoot_pct"] = 100 * max(ratios)
    recovered = [response.recover for response in responses if response.recover is not None]
    if len(recovered) == len(responses):
        figures["recover_us"] = 1e6 * max(recovered)

    for number, response in enumerate(responses, 1):
        name = f"step{number}"
        figures[f"{name}_us"] = 1e6 * response.step.time
        figures[f"{name}_load_ua"] = response.step.after_ua
        if response.step.up:
            figures[f"{name}_droop_mv"] = 1e3 * response.droop
        else:
            figures[f"{name}_rise_mv"] = -1e3 * response.droop
        figures[f"{name}_excursion_mv"] = 1e3 * response.excursion
        if response.overshoot is None:
            misses.append(f"OUT moves only {1e3 * response.excursion:.3f} mV after the step at "
                          f"{1e6 * response.step.time:g} us, too little for an overshoot ratio")
        else:
            figures[f"{name}_overshoot_pct"] = 100 * response.overshoot
        if response.recover is None:
            figures[f"{name}_recover_miss_mv"] = 1e3 * response.end_error
            misses.append(f"OUT is not within {100 * RECOVER_BAND:g}% of {setpoint:.4g} V by the end of the level "
                          f"after the step at {1e6 * response.step.time:g} us, "
                          f"{1e3 * response.end_error:+.1f} mV off")
        else:
            figures[f"{name}_recover_us"] = 1e6 * response.recover
        figures[f"{name}_rings"] = response.rings
    return Regulation(figures, responses, misses)
