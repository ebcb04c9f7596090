import dataclasses
import json
import math

import numpy as np

from ledrail import LedrailError

FREQUENCY = 50e6          # pump clock (Hz); each stage delivers on both edges
FLYING_C = 36e-12         # flying capacitance of one stage, both slices (F)
V2_C = 22e-12             # V2 reservoir (F)
OUT_C = 40e-12            # output capacitor (F)
BLEEDER_R = 0.93e6        # each bleeder section, 680 squares of rhigh at 1360 ohm/sq (ohm)
DIVIDER_R = 2.6e6         # the divider's four upper units, held on VDD while EN is low (ohm)


@dataclasses.dataclass
class Stage:
    """One cross-coupled stage: adds gain x VDD and loses its load current times resistance."""
    gain: float         # ideal gain, 1 for a lossless stage
    resistance: float   # output resistance with both slices running (ohm)
    loss: float         # bottom-plate and driver loss as a share of f C VDD


@dataclasses.dataclass
class Pump:
    vdd: float
    doubler: Stage
    tripler: Stage
    refill: float       # what the tripler draws from V2 beyond OUT's load (A)
    logic: float        # phase generator supply current (A)


# STEADY STATE
# V2 = 2 g2 VDD - (I + Ia) R2, OUT = V2 + g3 VDD - I R3. One slice doubles each resistance
# and halves each loss, because the held slice neither delivers nor switches its plates.

def slice_share(slices):
    if slices not in (1, 2):
        raise LedrailError(f"the pump has one or two slices running, not {slices}")
    return slices / 2


def rails(pump, load, slices=2):
    share = slice_share(slices)
    v2 = 2 * pump.doubler.gain * pump.vdd - (load + share * pump.refill) * pump.doubler.resistance / share
    out = v2 + pump.tripler.gain * pump.vdd - load * pump.tripler.resistance / share
    return v2, out


def stage_loss(stage, vdd, slices=2):
    return slice_share(slices) * stage.loss * FREQUENCY * FLYING_C * vdd


def supply_current(pump, load, slices=2):
    """Each ampere out of a stage takes one through its switches and one through its drivers."""
    refill = load + slice_share(slices) * pump.refill
    return (2 * refill + stage_loss(pump.doubler, pump.vdd, slices)
            + load + stage_loss(pump.tripler, pump.vdd, slices) + pump.logic)


def efficiency_pct(pump, load, slices=2):
    _, out = rails(pump, load, slices)
    return 100 * out * load / (pump.vdd * supply_current(pump, load, slices))


# FITTED PUMP ON FILE

def write_fit(path, pump, tau, extra):
    """The fitted pump and tau, with whatever else the run reports, as JSON."""
    record = dict(extra, pump={"vdd": pump.vdd, "doubler": dataclasses.asdict(pump.doubler),
                               "tripler": dataclasses.asdict(pump.tripler),
                               "refill": pump.refill, "logic": pump.logic}, tau=tau)
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)


def read_fit(path):
    """The pump and tau that write_fit stored."""
    try:
        with open(path) as handle:
            record = json.load(handle)
        saved = record["pump"]
        pump = Pump(vdd=saved["vdd"], doubler=Stage(**saved["doubler"]), tripler=Stage(**saved["tripler"]),
                    refill=saved["refill"], logic=saved["logic"])
        return pump, record["tau"]
    except (OSError, ValueError) as error:
        raise LedrailError(f"cannot read {path}: {error}") from None
    except (KeyError, TypeError) as error:
        raise LedrailError(f"{path} holds no fitted pump: {error!r}") from None


# FIT FROM BLOCK RUNS

def fit_line(loads, volts):
    """Intercept and slope of volts against loads, by least squares over two or more loads."""
    loads = np.asarray(loads, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if loads.shape != volts.shape or loads.ndim != 1:
        raise LedrailError(f"{loads.size} loads against {volts.size} voltages")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(volts))):
        raise LedrailError("a block run gave a value that is not a number")
    if np.unique(loads).size < 2:
        raise LedrailError(f"a fit needs at least two different loads, got {loads.tolist()}")
    slope, intercept = np.polyfit(loads, volts, 1)
    return float(intercept), float(slope)


def fit_stage(vdd, multiple, loads, volts, losses):
    """A stage from its block runs: the rise over its input rail, in volts, against its load.

    multiple is the ideal rise in units of VDD (2 for the doubler, which starts from ground in
    these terms, 1 for the tripler, which sits on V2), and losses are the supply currents that the
    runs drew beyond the charge balance.
    """
    intercept, slope = fit_line(loads, volts)
    resistance = -slope
    if resistance <= 0:
        raise LedrailError(f"output rises with load (slope {slope:g} V/A): not a pump stage")
    loss = float(np.mean(losses)) / (FREQUENCY * FLYING_C * vdd)
    return Stage(gain=intercept / (multiple * vdd), resistance=resistance, loss=loss)


def fit_pump(vdd, doubler_runs, core_runs):
    """doubler_runs: (load, V2, switch and driver current, logic current) for each run;
    core_runs: (load, OUT - V2, driver current, V2 current, logic current)."""
    loads, volts, currents, logic = zip(*doubler_runs)
    doubler = fit_stage(vdd, 2, loads, volts, [current - 2 * load for load, current in zip(loads, currents)])
    core_loads, rises, drivers, refills, core_logic = zip(*core_runs)
    tripler = fit_stage(vdd, 1, core_loads, rises, [driver - load for load, driver in zip(core_loads, drivers)])
    refill = float(np.mean([refill - load for load, refill in zip(core_loads, refills)]))
    return Pump(vdd=vdd, doubler=doubler, tripler=tripler, refill=refill,
                logic=float(np.mean(list(logic) + list(core_logic))))


def error_pct(model, transistors):
    if not transistors > 0:
        raise LedrailError(f"the transistor output {transistors:g} V is not a pump output")
    return 100 * abs(model - transistors) / transistors


# LOAD STEP
# The stages as their Thevenin equivalents into the two reservoirs:
#   C_V2 dV2/dt = (2 g2 VDD - V2) / R2 - I3 - Ia
#   C_OUT dOUT/dt = I3 - I,  with I3 = (V2 + g3 VDD - OUT) / R3

def derivatives(pump, v2, out, load, slices):
    share = slice_share(slices)
    doubler = (2 * pump.doubler.gain * pump.vdd - v2) * share / pump.doubler.resistance
    tripler = (v2 + pump.tripler.gain * pump.vdd - out) * share / pump.tripler.resistance
    return (doubler - tripler - share * pump.refill) / V2_C, (tripler - load) / OUT_C


def load_step(pump, steps, stop, slices=2, dt=0.5e-9):
    """OUT and V2 against time for a load that changes at the given (time, load) steps.

    The run starts in the steady state of the first load. Returns time, V2 and OUT arrays.
    """
    if not steps or steps[0][0] != 0:
        raise LedrailError("a load step list starts with the load at time 0")
    count = int(round(stop / dt)) + 1
    time = np.arange(count) * dt
    load = np.empty(count)
    for begin, value in steps:
        load[time >= begin] = value
    v2 = np.empty(count)
    out = np.empty(count)
    v2[0], out[0] = rails(pump, steps[0][1], slices)
    for index in range(1, count):
        # fourth-order Runge-Kutta, the load held over each step
        state = np.array([v2[index - 1], out[index - 1]])
        current = load[index - 1]
        k1 = np.array(derivatives(pump, *state, current, slices))
        k2 = np.array(derivatives(pump, *(state + 0.5 * dt * k1), current, slices))
        k3 = np.array(derivatives(pump, *(state + 0.5 * dt * k2), current, slices))
        k4 = np.array(derivatives(pump, *(state + dt * k3), current, slices))
        v2[index], out[index] = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return time, v2, out


def settling_ns(time, out, begin, end, final, band):
    """Time after begin until OUT stays within band of final, up to end."""
    inside = (time >= begin) & (time < end)
    outside = np.nonzero(inside & (np.abs(out - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] >= end:
        raise LedrailError(f"OUT is still outside {band * 1e3:g} mV of {final:.4f} V "
                           f"{(end - begin) * 1e9:.0f} ns after the step")
    return 1e9 * (time[last + 1] - begin)


# RIPPLE
# Each edge hands OUT the charge of half a period, I T/2, through the stage's switch as an
# exponential with time constant tau. OUT and the delivering flying capacitors share it.

def ripple_harmonics(load, tau, count, slices=2):
    """Peak amplitudes (V) of OUT's ripple at 1 to count times the edge rate 2 f."""
    share = slice_share(slices)
    capacitance = OUT_C + share * FLYING_C / 2
    edge_rate = 2 * FREQUENCY
    amplitudes = []
    for order in range(1, count + 1):
        omega = 2 * math.pi * order * edge_rate
        current = 2 * load / math.hypot(1, omega * tau)
        amplitudes.append(current / (omega * capacitance))
    return np.array(amplitudes)


def ripple_wave(load, tau, slices=2, count=40, points=400):
    """One edge period of OUT's ripple, rebuilt from its harmonics (V, mean removed)."""
    share = slice_share(slices)
    capacitance = OUT_C + share * FLYING_C / 2
    edge_rate = 2 * FREQUENCY
    time = np.arange(points) / (points * edge_rate)
    wave = np.zeros(points)
    for order in range(1, count + 1):
        omega = 2 * math.pi * order * edge_rate
        # packet current 2I/(1 + j omega tau) into the capacitance
        response = (2 * load / (1 + 1j * omega * tau)) / (1j * omega * capacitance)
        wave += np.real(response * np.exp(1j * omega * time))
    return time, wave


def fit_tau(load, ripple_pp, slices=2):
    """The switch time constant that gives the ripple seen in a block run, by bisection."""
    def ripple(tau):
        _, wave = ripple_wave(load, tau, slices)
        return float(np.ptp(wave))

    low, high = 1e-12, 20e-9
    if not ripple(high) <= ripple_pp <= ripple(low):
        raise LedrailError(f"no switch time constant gives {ripple_pp * 1e3:.2f} mV of ripple at "
                           f"{load * 1e6:g} uA (model spans {ripple(high) * 1e3:.2f} to {ripple(low) * 1e3:.2f} mV)")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if ripple(middle) > ripple_pp:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# BLEED-DOWN
# With EN low each discharge switch is a PMOS whose gate sits on the lower rail, so it conducts
# as a diode-connected device, beta/2 (dV - Vt)^2, until the difference falls to its threshold.
# The bleeder sections then finish the return, with the divider's upper units from OUT to VDD.

@dataclasses.dataclass
class Discharge:
    beta_out: float     # OUT to V2 switch (A/V^2)
    beta_v2: float      # V2 to VDD switch (A/V^2)
    threshold: float    # |Vt| of both switches (V)


def switch_current(beta, threshold, difference):
    overdrive = max(difference - threshold, 0.0)
    return 0.5 * beta * overdrive ** 2


def fit_switch(differences, currents):
    """beta and |Vt| of a diode-connected PMOS from its current at two or more differences."""
    differences = np.asarray(differences, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if np.any(currents <= 0):
        raise LedrailError("a discharge switch carried no current where the fit needs it")
    intercept, slope = fit_line(differences, np.sqrt(currents))
    if slope <= 0:
        raise LedrailError("discharge current falls as the difference grows")
    return 2 * slope ** 2, -intercept / slope


def bleed_down(pump, discharge, out0, v2_0, stop, dt=1e-9):
    """OUT and V2 after EN falls with no load, from OUT0 and V2_0. The step grows as the rails
    settle, so a run to the bleeder's time constant stays short."""
    vdd = pump.vdd
    times, v2s, outs = [0.0], [v2_0], [out0]
    time, v2, out = 0.0, v2_0, out0
    while time < stop:
        top = switch_current(discharge.beta_out, discharge.threshold, out - v2) + (out - v2) / BLEEDER_R
        bottom = switch_current(discharge.beta_v2, discharge.threshold, v2 - vdd) + (v2 - vdd) / BLEEDER_R
        rate_out = -(top + (out - vdd) / DIVIDER_R) / OUT_C
        rate_v2 = (top - bottom) / V2_C
        step = dt
        fastest = max(abs(rate_out), abs(rate_v2))
        if fastest > 0:
            step = min(max(dt, 1e-3 / fastest), stop / 1000)   # at most 1 mV a step
        out += rate_out * step
        v2 += rate_v2 * step
        time += step
        times.append(time)
        v2s.append(v2)
        outs.append(out)
    return np.array(times), np.array(v2s), np.array(outs)


def rest_time(time, rail, vdd, band=0.01):
    """Time until the rail stays within band of VDD, or None if it never does."""
    outside = np.nonzero(np.abs(rail - vdd) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        return None
    return float(time[outside[-1] + 1])
