import os
import sys

import numpy as np
import pytest

from ledrail import LedrailError
from ledrail.kitcells import last_edge, measure_windows, pick_windows, worst_entry
from ledrail.stress import Device

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import ctrl_spice  # noqa: E402
import kitcells  # noqa: E402

VDD = 1.2
STEP = 0.01e-9
TIME = np.arange(0, 255e-9 + STEP / 2, STEP)


def ramp_wave(edges, start_high=False):
    """A 0 to VDD signal with 100 ps linear edges starting at the given times, alternately up and down."""
    level = np.full_like(TIME, VDD if start_high else 0.0)
    for index, edge in enumerate(edges):
        rising = (index % 2 == 0) != start_high
        share = np.clip((TIME - edge) / 0.1e-9, 0, 1)
        level = np.where(TIME >= edge, VDD * share if rising else VDD * (1 - share), level)
    return level


def clock_wave(stop=255e-9):
    edges = []
    for rise in np.arange(5e-9, stop, 20e-9):
        edges += [rise, rise + 10e-9]
    return ramp_wave(edges)


def clear_wave(pulses):
    edges = [2e-9]
    for fall, rise in pulses:
        edges += [fall, rise]
    return ramp_wave(edges)


def near(value, expected):
    return value == pytest.approx(expected, abs=0.02e-9)


class Wave:
    def __init__(self, **nets):
        self.path = "memory.raw"
        self.time = TIME
        self.nets = nets

    def has(self, name):
        return name in self.nets

    def vector(self, name):
        return self.nets[name]


def spike(at, height):
    return height * np.clip(1 - np.abs(TIME - at) / 0.05e-9, 0, 1)


# WINDOWS

def test_windows_of_the_deck_sequence():
    windows = pick_windows(TIME, clock_wave(), clear_wave([(187e-9, 193e-9), (237e-9, 243e-9)]), VDD)
    assert [name for name, _, _ in windows] == ["clock", "clear_high", "clear_low"]
    (_, clock_start, clock_stop), (_, high_start, high_stop), (_, low_start, low_stop) = windows
    assert near(clock_start, 4.05e-9) and near(clock_stop, 186.05e-9)
    assert near(high_start, 186.05e-9) and near(high_stop, 194.05e-9)
    assert near(low_start, 236.05e-9) and near(low_stop, 244.05e-9)


def test_clears_named_by_clock_level_in_either_order():
    windows = dict((name, (start, stop)) for name, start, stop in
                   pick_windows(TIME, clock_wave(), clear_wave([(137e-9, 143e-9), (207e-9, 213e-9)]), VDD))
    assert near(windows["clear_low"][0], 136.05e-9)
    assert near(windows["clear_high"][0], 206.05e-9)
    assert near(windows["clock"][1], 136.05e-9)


def test_missing_clear_with_clock_low_fails():
    with pytest.raises(LedrailError, match="no clear with the clock low"):
        pick_windows(TIME, clock_wave(), clear_wave([(187e-9, 193e-9)]), VDD)


def test_two_clears_at_one_clock_level_fail():
    with pytest.raises(LedrailError, match="two clears with the clock high"):
        pick_windows(TIME, clock_wave(), clear_wave([(187e-9, 193e-9), (207e-9, 213e-9)]), VDD)


def test_clock_edge_inside_a_clear_fails():
    with pytest.raises(LedrailError, match="inside the clear window"):
        pick_windows(TIME, clock_wave(), clear_wave([(187e-9, 197e-9), (237e-9, 243e-9)]), VDD)


def test_clear_left_low_fails():
    with pytest.raises(LedrailError, match="not whole"):
        pick_windows(TIME, clock_wave(), clear_wave([(187e-9, 193e-9), (237e-9, 300e-9)]), VDD)


def test_stopped_clock_fails():
    with pytest.raises(LedrailError, match="rising and"):
        pick_windows(TIME, clock_wave(stop=20e-9), clear_wave([(187e-9, 193e-9), (237e-9, 243e-9)]), VDD)


# WORST DEVICE OF EACH WINDOW

DEVICES = [Device("xdut.xa", "nmos", "na", "0", "0", "0", "test"),
           Device("xdut.xb", "nmos", "nb", "0", "0", "0", "test")]


def stressed_wave():
    return Wave(clk=clock_wave(), rb=clear_wave([(187e-9, 193e-9), (237e-9, 243e-9)]),
                na=spike(50e-9, 1.5) + spike(190e-9, 1.3) + spike(239e-9, 1.25),
                nb=spike(100e-9, 1.6) + spike(240e-9, 1.4))


def test_worst_device_and_time_of_each_window():
    found = {name: worst_entry(report) + (report.ratio,)
             for name, _, _, report in measure_windows(stressed_wave(), DEVICES, VDD)}
    assert found["clock"][0] == "xdut.xb" and near(found["clock"][3], 100e-9)
    assert found["clock"][4] == pytest.approx(1.6 / VDD)
    assert found["clear_high"][0] == "xdut.xa" and near(found["clear_high"][3], 190e-9)
    assert found["clear_high"][4] == pytest.approx(1.3 / VDD)
    assert found["clear_low"][0] == "xdut.xb" and near(found["clear_low"][3], 240e-9)
    assert found["clear_low"][4] == pytest.approx(1.4 / VDD)


def test_without_clear_only_the_clocked_stretch():
    found = measure_windows(stressed_wave(), DEVICES, VDD, clear=False)
    assert [entry[0] for entry in found] == ["clock"]


def test_missing_clock_vector_fails():
    wave = stressed_wave()
    del wave.nets["clk"]
    with pytest.raises(LedrailError, match="clock and clear not saved: clk"):
        measure_windows(wave, DEVICES, VDD)


# CELLS OF A ROUTED NETLIST

def test_sequential_cells_and_their_loads():
    cells = ctrl_spice.read_cells(os.path.join(CASES, "ctrl_cells.spice"))
    chosen = kitcells.sequential_cells(os.path.join(CASES, "ctrl_two_cells.v"), cells)
    assert list(chosen) == ["sg13g2_dfrbpq_1"]
    assert chosen["sg13g2_dfrbpq_1"]["loads"] == {"Q": []}
    assert kitcells.load_lines(cells, "q", []) == ["Xq_load0 q_load0_y q vdd 0 sg13g2_inv_1"]


# EDGE BEFORE THE WORST INSTANT

def test_last_edge_names_the_input_that_moved_last():
    inputs = {"CLK": clock_wave(), "D": ramp_wave([60e-9]), "RESET_B": clear_wave([(187e-9, 193e-9)])}
    label, edge = last_edge(TIME, inputs, 60.5e-9, VDD)
    assert label == "D rise" and near(edge, 60.05e-9)
    label, edge = last_edge(TIME, inputs, 65.3e-9, VDD)
    assert label == "CLK rise" and near(edge, 65.05e-9)
    label, edge = last_edge(TIME, inputs, 65.0e-9, VDD)
    assert label == "CLK rise" and near(edge, 65.05e-9)
    label, edge = last_edge(TIME, inputs, 64.9e-9, VDD)
    assert label == "D rise" and near(edge, 60.05e-9)
    label, edge = last_edge(TIME, inputs, 187.4e-9, VDD)
    assert label == "RESET_B fall" and near(edge, 187.05e-9)


def test_no_edge_before_the_instant_fails():
    with pytest.raises(LedrailError, match="no input edge"):
        last_edge(TIME, {"CLK": clock_wave()}, 1e-9, VDD)
