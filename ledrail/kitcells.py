import os
import sys

import numpy as np

from ledrail import LedrailError, rawfile, stress
from ledrail.post import applied_vdd, cpu_seconds, run_folder
from ledrail.pulses import crossings

# Each window reaches this far past the clear or clock edges that bound it (s)
MARGIN = 1e-9

# An input edge whose VDD/2 crossing comes this soon after the worst instant still counts as its
# cause, since the stress grows along the input's ramp (s)
EDGE_SLACK = 0.1e-9

# The clocked stretch must hold at least this many rising and falling clock edges
CLOCK_EDGES = 2

DUT_PREFIX = "xdut."
CLOCK_NET = "clk"
CLEAR_NET = "rb"
INPUTS = {"CLK": CLOCK_NET, "D": "d", "RESET_B": CLEAR_NET}


# WINDOWS

def pick_windows(time, clock, clear, vdd):
    """The clocked stretch and each clear pulse, as (name, start, stop).

    The clear may start low as a power-on clear. The clocked stretch runs from the first clock
    edge after that release to the first clear pulse, and each clear is named by the clock level
    at its falling edge. The clock must not cross inside a clear window.
    """
    threshold = 0.5 * vdd
    clock_edges = sorted([*crossings(time, clock, threshold, True), *crossings(time, clock, threshold, False)])
    falls = [float(edge) for edge in crossings(time, clear, threshold, False)]
    rises = [float(edge) for edge in crossings(time, clear, threshold, True)]

    release = float(time[0])
    if clear[0] < threshold:
        if not rises:
            raise LedrailError("the clear never rises from its power-on level")
        release = rises.pop(0)
    if len(falls) != len(rises) or any(rise <= fall for fall, rise in zip(falls, rises)):
        raise LedrailError("the clear pulses are not whole (each fall must be followed by a rise)")
    if not falls:
        raise LedrailError("no clear pulse after the power-on release")

    # Clocked stretch
    first = [edge for edge in clock_edges if edge > release]
    if not first:
        raise LedrailError("no clock edge after the clear is released")
    start = max(float(first[0]) - MARGIN, 0.5 * (release + first[0]))
    stop = falls[0] - MARGIN
    inside = [edge for edge in clock_edges if start < edge < stop]
    rising = crossings(time, clock, threshold, True)
    rising_inside = [edge for edge in rising if start < edge < stop]
    if len(rising_inside) < CLOCK_EDGES or len(inside) - len(rising_inside) < CLOCK_EDGES:
        raise LedrailError(f"the clocked stretch [{start * 1e9:.2f}, {stop * 1e9:.2f}] ns holds "
                           f"{len(rising_inside)} rising and {len(inside) - len(rising_inside)} falling "
                           f"clock edges, at least {CLOCK_EDGES} of each are needed")
    windows = [("clock", start, stop)]

    # Clears
    for fall, rise in zip(falls, rises):
        low, high = fall - MARGIN, rise + MARGIN
        crossed = [edge for edge in clock_edges if low <= edge <= high]
        if crossed:
            raise LedrailError(f"the clock crosses VDD/2 at {crossed[0] * 1e9:.2f} ns, inside the clear "
                               f"window [{low * 1e9:.2f}, {high * 1e9:.2f}] ns")
        level = "high" if np.interp(fall, time, clock) >= threshold else "low"
        name = f"clear_{level}"
        if any(entry[0] == name for entry in windows):
            raise LedrailError(f"two clears with the clock {level}, the deck clears once at each level")
        windows.append((name, low, high))

    names = {entry[0] for entry in windows}
    missing = [name for name in ("clear_high", "clear_low") if name not in names]
    if missing:
        raise LedrailError(f"no clear with the clock {missing[0].split('_')[1]}")
    return windows


def last_edge(time, traces, instant, vdd):
    """The latest input edge up to EDGE_SLACK after instant, as (label, time), from traces named by pin."""
    found = []
    for pin, values in traces.items():
        for rising, word in ((True, "rise"), (False, "fall")):
            found += [(float(edge), f"{pin} {word}") for edge in crossings(time, values, 0.5 * vdd, rising)
                      if edge <= instant + EDGE_SLACK]
    if not found:
        raise LedrailError(f"no input edge before {instant * 1e9:.2f} ns")
    edge, label = max(found)
    return label, edge


def worst_entry(report):
    """Device, quantity, value and time of the worst |Vgs|, |Vgd| or |Vds| in a report."""
    entry = report.worst_device
    value, quantity, instant = max((entry.vgs, "vgs", entry.vgs_time), (entry.vgd, "vgd", entry.vgd_time),
                                   (entry.vds, "vds", entry.vds_time))
    return entry.device.name, quantity, value, instant


# POST STEP

def dut_devices(netlist):
    devices = [device for device in stress.load_devices(netlist) if device.name.startswith(DUT_PREFIX)]
    if not devices:
        raise LedrailError(f"{netlist}: no sg13_lv device under {DUT_PREFIX.rstrip('.')}")
    return devices


def has_clear(devices):
    return any(CLEAR_NET in (device.gate, device.drain, device.source) for device in devices)


def measure_windows(wave, devices, vdd, clear=True):
    """Worst device of each window as (name, start, stop, report); the clears are left out when clear is false."""
    stress.require_saved(wave, [CLOCK_NET, CLEAR_NET], "clock and clear")
    windows = pick_windows(wave.time, wave.vector(CLOCK_NET), wave.vector(CLEAR_NET), vdd)
    if not clear:
        windows = windows[:1]
    return [(name, start, stop, stress.measure(wave, devices, vdd, start, stop)) for name, start, stop in windows]


def analyse(folder):
    vdd = applied_vdd()
    wave = rawfile.read(os.path.join(folder, "kitcell.raw"))
    devices = dut_devices(os.path.join(folder, "run.sp"))
    clear = has_clear(devices)
    figures, lines = {}, []
    if not clear:
        lines.append("the cell has no clear pin, its clear windows are not measured")
    stress.require_saved(wave, list(INPUTS.values()), "cell inputs")
    inputs = {pin: wave.vector(net) for pin, net in INPUTS.items()}
    for name, start, stop, report in measure_windows(wave, devices, vdd, clear):
        device, quantity, value, instant = worst_entry(report)
        label, edge = last_edge(wave.time, inputs, instant, vdd)
        figures[f"ratio_{name}"] = report.ratio
        figures[f"{name}_at_ns"] = 1e9 * instant
        lines.append(f"{name}: {device} |{quantity}| {value:.3f} V ({report.ratio:.3f} VDD) at {1e9 * instant:.2f} ns, "
                     f"{1e9 * (instant - edge):+.2f} ns from {label}, window {1e9 * start:.2f} to {1e9 * stop:.2f} ns")
    figures["devices"] = len(devices)
    return figures, lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m ledrail.kitcells", file=sys.stderr)
        return 2
    try:
        folder = run_folder()
        figures, lines = analyse(folder)
        figures["cpu_s"] = cpu_seconds(os.path.join(folder, "run.log"))
    except LedrailError as error:
        print(f"ledrail.kitcells: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
