import functools
import os
import re
import sys

import numpy as np

from ledrail import LedrailError, events, parse_number, power, pulses, rawfile, regulation, ripple, stress
from ledrail.events import settle_time
from ledrail.power import unsettled

PERIOD = 20e-9
STEADY_WINDOW = (0.2e-6, 0.6e-6)   # after the initial state has settled
STEADY_RUN_ON = (0.6e-6, 1.0e-6)   # judged instead when the steady deck ran on, not settled by 0.6 us
STARTUP_FINAL = (2.6e-6, 3.0e-6)   # the value the start-up rises towards

# Windows of the start-up and range deck, benches/stress.sp (s)
STRESS_WINDOWS = [
    ("first_us", 0.3e-6, 1.3e-6),
    ("startup", 0.0, 2.4e-6),
    ("steady", 2.0e-6, 2.4e-6),
    ("range", 2.4e-6, 4.0e-6),
    ("powerdown", 4.4e-6, 4.8e-6),
]

# The restart decks start from an initial state near the high-range steady state and
# are judged once it has settled, well before EN first falls (s)
RESTART_SETTLED = 0.2e-6

# EN held low this long under load is the parked-under-load case, judged apart
PARK_MIN = 1e-6

# Plates are judged from this long after each EN fall
PLATE_SETTLE = 20e-9

# Rails at rest within this of VDD after EN falls (V), and the stretch before the fall whose
# two halves show that OUT had settled at its no-load level (s)
REST_BAND = 10e-3
OFF_SETTLED = 100e-9

# Rails held at rest from power-up, judged over the last half millisecond of the 2 ms run (s)
REST_WINDOW = (1.5e-3, 2.0e-3)

# Device groups that the stress figures print apart; every other device is the pump's
GROUPS = {"ctrl": "xdut.xctrl.", "phase": "xdut.xpg."}

# Pumped n-wells whose p+ junctions carry the load while the pump is parked under it
PARK_WELLS = {"out": ("out", "xdut.outc"), "v2": ("xdut.v2", "xdut.v2d")}

PLATES = ["xdut.ba0", "xdut.bb0", "xdut.ba1", "xdut.bb1",
          "xdut.xcore.bc0", "xdut.xcore.bd0", "xdut.xcore.bc1", "xdut.xcore.bd1"]

FLYING_NODES = ["xdut.a0", "xdut.b0", "xdut.a1", "xdut.b1",
                "xdut.xcore.c0", "xdut.xcore.d0", "xdut.xcore.c1", "xdut.xcore.d1"]

# Supply and rail branches of the top level, read from the drop across each wire
BRANCHES = {
    "logic": ("RWL", "vdd", "xdut.vddl"),
    "drivers": ("RWD", "vdd", "xdut.vddd"),
    "cells": ("RWC", "vdd", "xdut.vddc"),
    "bleeder": ("RWB", "vdd", "xdut.vddb"),
    "doubler_out": ("RWV", "xdut.v2d", "xdut.v2"),
    "tripler_out": ("RWO", "xdut.outc", "out"),
}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LedrailError("SIGNOFF_DIR is not set; run the bench through signoff")
    return folder


def applied_vdd():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise LedrailError("SIGNOFF_VDD is not set; run the bench through signoff")
    return parse_number(text)


def wire_resistances(netlist):
    """Values of the top level's RW* wires in the netlist that was simulated."""
    with open(netlist) as handle:
        text = handle.read()
    body = re.search(r"^\.subckt\s+ledrail\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise LedrailError(f"{netlist}: no .subckt ledrail")
    values = {}
    for line in body.group(0).splitlines():
        fields = line.split(";")[0].split()
        if len(fields) == 4 and fields[0].upper().startswith("RW"):
            values[fields[0].upper()] = parse_number(fields[3])
    missing = [name for name, _, _ in BRANCHES.values() if name not in values]
    if missing:
        raise LedrailError(f"{netlist}: wires {', '.join(missing)} not found in .subckt ledrail")
    return values


def cpu_seconds(log, each_run=False):
    """ngspice's analysis time from the last 'rusage time' line, which counts every analysis since
    the last reset, or with each_run the sum of all of them, for a deck that resets before each run."""
    with open(log) as handle:
        found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", handle.read())
    if not found:
        raise LedrailError(f"{log}: no 'Total analysis time' line (rusage time)")
    return sum(map(float, found)) if each_run else float(found[-1])


def device_count(netlist):
    return len(stress.load_devices(netlist))


def steady_window(time):
    """The window of a run of benches/steady.sp: 0.2 to 0.6 us, or 0.6 to 1.0 us once the deck has run
    on because OUT had not settled by 0.6 us."""
    if time[-1] >= STEADY_RUN_ON[1] * (1 - 1e-6):
        return STEADY_RUN_ON
    if time[-1] >= STEADY_WINDOW[1] * (1 - 1e-6):
        return STEADY_WINDOW
    raise LedrailError(f"the steady run stops at {1e6 * time[-1]:g} us, before the end of its window "
                       f"at {1e6 * STEADY_WINDOW[1]:g} us")


def steady(folder, figures, window=None):
    wave = rawfile.read(os.path.join(folder, "steady.raw"))
    netlist = os.path.join(folder, "run.sp")
    time = wave.time
    start, stop = window or steady_window(time)
    figures["window_start_us"] = 1e6 * start

    vout = wave.vector("out")
    figures["vout_v"] = power.average(time, vout, start, stop)
    figures["drift_mv"] = 1e3 * power.drift(time, vout, start, stop)
    figures["ripple_mv"] = 1e3 * ripple.peak_to_peak(time, vout, PERIOD, start, stop)

    p_in = power.average(time, -wave.vector("vdd") * wave.vector("i(vsup)"), start, stop)
    p_out = power.average(time, vout * wave.vector("i(vld)"), start, stop)
    figures["pin_mw"] = 1e3 * p_in
    figures["pout_mw"] = 1e3 * p_out
    figures["eff_pct"] = power.efficiency_pct(p_out, p_in)

    wires = wire_resistances(netlist)
    edges = 2 * round((stop - start) / PERIOD)
    reverse = 0.0
    for name, (wire, plus, minus) in BRANCHES.items():
        current = (wave.vector(plus) - wave.vector(minus)) / wires[wire]
        if name in ("cells", "doubler_out", "tripler_out"):
            reverse += power.negative_charge(time, current, start, stop)
        if name in ("logic", "drivers", "cells", "bleeder"):
            figures[f"idd_{name}_ua"] = 1e6 * power.average(time, current, start, stop)
    figures["qrev_fc_per_edge"] = 1e15 * reverse / edges
    return unsettled(figures["drift_mv"], start, stop)


def startup(folder, figures):
    wave = rawfile.read(os.path.join(folder, "startup.raw"))
    time = wave.time
    vout = wave.vector("out")
    enable = wave.vector("en")

    final = power.average(time, vout, *STARTUP_FINAL)
    figures["final_drift_mv"] = 1e3 * power.drift(time, vout, *STARTUP_FINAL)
    rises = pulses.crossings(time, enable, 0.5 * applied_vdd(), True)
    if rises.size != 1:
        raise LedrailError(f"EN crosses VDD/2 upwards {rises.size} times, the deck raises it once")
    t_enable = rises[0]

    arrivals = pulses.crossings(time, vout, 0.9 * final, True)
    arrivals = arrivals[arrivals > t_enable]
    if arrivals.size == 0:
        raise LedrailError(f"OUT never reaches 90% of its final {final:.3f} V")
    figures["final_v"] = final
    figures["rise_us"] = 1e6 * (arrivals[0] - t_enable)
    return unsettled(figures["final_drift_mv"], *STARTUP_FINAL)


def group_ratios(report, groups=("pump", *GROUPS)):
    """Worst ratio of each named device group in one stress report; a group with no device fails."""
    worst = {}
    for entry in report.devices:
        group = next((name for name, prefix in GROUPS.items() if entry.device.name.startswith(prefix)), "pump")
        worst[group] = max(worst.get(group, 0.0), entry.worst)
    empty = [name for name in groups if name not in worst]
    if empty:
        raise LedrailError(f"no {' or '.join(empty)} devices among the {len(report.devices)} measured")
    return {name: worst[name] / report.vdd for name in groups}


def stress_run(folder, figures, bench):
    wave = rawfile.read(os.path.join(folder, "stress.raw"))
    devices = stress.load_devices(os.path.join(folder, "run.sp"))
    vdd = applied_vdd()
    time = wave.time
    end = float(time[-1])
    begin = float(time[0]) if bench == "stress" else RESTART_SETTLED

    whole = stress.measure(wave, devices, vdd, begin, end)
    for line in stress.table(whole, 40):
        print(line)
    figures["ratio"] = whole.ratio
    for group, ratio in group_ratios(whole).items():
        figures[f"ratio_{group}"] = ratio
    figures["junction_v"] = whole.junction_v

    # Forward bias from the first enable on, with the parked-under-load stretches apart
    enable = wave.vector("en")
    run0 = wave.vector("xdut.run0")
    stretches = [(fall, rise if rise is not None else end)
                 for fall, rise in events.low_stretches(time, enable, 0.5 * vdd) if fall >= begin or fall <= time[0]]
    start = begin
    if stretches and stretches[0][0] <= start:
        start = stretches[0][1]
        stretches = stretches[1:]
    parked = [(fall, rise) for fall, rise in stretches if rise - fall >= PARK_MIN]
    figures["forward_v"] = max(stress.measure(wave, devices, vdd, low, high).forward_v
                               for low, high in events.kept_windows(start, end, parked))
    if parked:
        figures["forward_park_v"] = max(stress.measure(wave, devices, vdd, low, high).forward_v
                                        for low, high in parked)
        for well, nets in PARK_WELLS.items():
            currents = [stress.junction_current(wave, devices, nets, low, high) for low, high in parked]
            figures[f"park_junction_{well}_peak_ua"] = 1e6 * max(peak for peak, _, _ in currents)
            figures[f"park_junction_{well}_mean_ua"] = 1e6 * max(mean for _, mean, _ in currents)

    # Parked plates and the return to rest after every EN fall
    if stretches:
        plates = [wave.vector(node) for node in PLATES]
        releases = pulses.crossings(time, run0, 0.5 * vdd, True)
        returns = []
        for fall, rise in stretches:
            figures["plate_parked_v"] = max(figures.get("plate_parked_v", -np.inf),
                                            events.highest(time, plates, fall + PLATE_SETTLE, rise))
            later = releases[releases > rise]
            release = float(later[0]) if later.size else end
            returns.append(events.rail_return(time, wave.vector("out"), wave.vector("xdut.v2"),
                                              wave.vector("vdd"), fall, release))
            if later.size:
                figures["release_ns"] = max(figures.get("release_ns", 0.0), 1e9 * (release - rise))
        for index, name in enumerate(("out_v2_max_v", "v2_vdd_max_v", "out_v2_rest_v", "v2_vdd_rest_v")):
            figures[name] = max(entry[index] for entry in returns)

    if bench == "stress":
        for name, low, high in STRESS_WINDOWS:
            report = stress.measure(wave, devices, vdd, low, high)
            figures[f"ratio_{name}"] = report.ratio
            figures[f"ratio_pump_{name}"] = group_ratios(report, ["pump"])["pump"]
        _, low, high = next(window for window in STRESS_WINDOWS if window[0] == "startup")
        figures["flying_min_v"] = min(float(np.min(power.window(time, wave.vector(node), low, high)[1]))
                                      for node in FLYING_NODES)

    # No phase pulse may be cut short while run0 stays high
    for phase in ("p1_0", "p2_0", "p1_1", "p2_1"):
        shortest = pulses.shortest_pulse(time, wave.vector(f"xdut.{phase}"), 0.5 * vdd, run0)
        figures[f"shortest_{phase}_ns"] = 1e9 * shortest


def bleed_down(wave, devices, vdd):
    """Figures from the one EN fall to the end of the run, and the rails that never came to rest."""
    time = wave.time
    end = float(time[-1])
    falls = pulses.crossings(time, wave.vector("en"), 0.5 * vdd, False)
    if falls.size != 1:
        raise LedrailError(f"EN crosses VDD/2 downwards {falls.size} times, the deck lowers it once")
    fall = float(falls[0])
    figures, misses = {}, []

    # Level before the fall
    vout = wave.vector("out")
    middle = fall - OFF_SETTLED / 2
    figures["vout_v"] = power.average(time, vout, fall - OFF_SETTLED, fall)
    figures["vout_drift_mv"] = 1e3 * (power.average(time, vout, middle, fall)
                                      - power.average(time, vout, fall - OFF_SETTLED, middle))

    # Return to rest
    supply = wave.vector("vdd")
    for name, node in (("out", "out"), ("v2", "xdut.v2")):
        deviation = wave.vector(node) - supply
        settled = settle_time(time, deviation, REST_BAND, fall)
        if settled is None:
            figures[f"{name}_rest_miss_mv"] = 1e3 * float(deviation[-1])
            misses.append(f"{name.upper()} is not within {1e3 * REST_BAND:g} mV of VDD by the end of the run "
                          f"({1e6 * (end - fall):.1f} us after EN falls), {1e3 * float(deviation[-1]):.1f} mV off")
        else:
            figures[f"{name}_rest_us"] = 1e6 * settled

    # Stress over the bleed-down
    whole = stress.measure(wave, devices, vdd, fall, end)
    for line in stress.table(whole, 40):
        print(line)
    figures["ratio"] = whole.ratio
    figures["ratio_pump"] = group_ratios(whole, ["pump"])["pump"]
    figures["forward_v"] = whole.forward_v
    return figures, misses


def off(folder, figures):
    wave = rawfile.read(os.path.join(folder, "off.raw"))
    devices = stress.load_devices(os.path.join(folder, "run.sp"))
    found, misses = bleed_down(wave, devices, applied_vdd())
    figures.update(found)
    return misses


def rest_levels(wave, vdd):
    """Each rail's mean offset from VDD over REST_WINDOW and its drift there, and the larger drift.
    A rail still moving is judged by its row, so that the offsets are printed either way."""
    time = wave.time
    if np.any(wave.vector("en") > 0.5 * vdd):
        raise LedrailError("EN rises above VDD/2, the deck holds it low throughout")
    figures = {}
    for name, node in (("out", "out"), ("v2", "xdut.v2")):
        offset = wave.vector(node) - wave.vector("vdd")
        figures[f"{name}_offset_mv"] = 1e3 * power.average(time, offset, *REST_WINDOW)
        figures[f"{name}_drift_mv"] = 1e3 * power.drift(time, offset, *REST_WINDOW)
    figures["drift_mv"] = max(abs(figures["out_drift_mv"]), abs(figures["v2_drift_mv"]))
    return figures


def rest(folder, figures):
    figures.update(rest_levels(rawfile.read(os.path.join(folder, "rest.raw")), applied_vdd()))


def reference_voltage(folder):
    """VREF of the run: the corner's own parameter, else the deck's .param vref."""
    text = os.environ.get("SIGNOFF_VREF")
    if text:
        return parse_number(text)
    netlist = os.path.join(folder, "run.sp")
    with open(netlist) as handle:
        found = set(re.findall(r"^\.param\b[^\n]*?\bvref\s*=\s*\{?([^\s}]+)", handle.read(), re.IGNORECASE | re.MULTILINE))
    if len(found) != 1:
        raise LedrailError(f"{netlist}: {len(found)} values of .param vref ({', '.join(sorted(found))}), one is needed")
    return parse_number(found.pop())


def reg(folder, figures):
    wave = rawfile.read(os.path.join(folder, "reg.raw"))
    time = wave.time
    vout = wave.vector("out")
    load = wave.vector("iset")
    rises = pulses.crossings(time, wave.vector("en"), 0.5 * applied_vdd(), True)
    if rises.size != 1:
        raise LedrailError(f"EN crosses VDD/2 upwards {rises.size} times, the deck raises it once")

    # The deck starts up under full load, and its tail is at no load
    steps = regulation.load_steps(time, load)
    if not steps:
        raise LedrailError("the load never steps")
    if steps[0].time <= rises[0]:
        raise LedrailError(f"the load steps at {1e6 * steps[0].time:g} us, before EN rises at {1e6 * rises[0]:g} us")
    levels = [steps[0].before_ua] + [step.after_ua for step in steps]
    if levels[0] < max(levels) or abs(levels[-1]) >= regulation.LEAST_STEP_UA:
        raise LedrailError(f"load levels {', '.join(f'{level:g}' for level in levels)} uA do not start at "
                           f"full load and end at no load")

    result = regulation.measure(time, vout, steps, regulation.OUT_PER_VREF * reference_voltage(folder))
    figures.update(result.figures)
    return result.misses


STRESS_BENCHES = ("stress", "restart_p1", "restart_p2", "restart_load_p1", "restart_load_p2",
                  "restart_lo", "restart_bleed", "park_load")

# Decks that reset before every run, so each run's analysis time is printed and summed
RESET_BENCHES = ("phasegen",)


def cpu_only(folder, figures):
    """A deck that prints its own figures; the post step adds the device count and the CPU time."""


BENCHES = {"hi": steady, "lo": steady, "startup": startup, "off": off, "rest": rest, "phasegen": cpu_only,
           "reg": reg}
BENCHES.update({name: functools.partial(stress_run, bench=name) for name in STRESS_BENCHES})


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m ledrail.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    figures = {}
    try:
        folder = run_folder()
        misses = BENCHES[argv[0]](folder, figures) or []
        figures["devices"] = device_count(os.path.join(folder, "run.sp"))
        figures["cpu_s"] = cpu_seconds(os.path.join(folder, "run.log"), each_run=argv[0] in RESET_BENCHES)
    except LedrailError as error:
        print(f"ledrail.post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # A rail short of rest fails the step once every figure is out
    for miss in misses:
        print(f"not reached: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
