import os
import subprocess
import sys

import numpy as np
import pytest

from generated import FOLDER
from ledrail import LedrailError, rawfile
from ledrail.stress import junction_current, junction_vectors, load_devices, measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TOP = os.path.join(CASES, "stress_top.sp")
RAW = os.path.join(FOLDER, "stress.raw")


class Wave:
    def __init__(self, time, **nets):
        self.path = "memory.raw"
        self.time = np.asarray(time, dtype=float)
        self.nets = {name: np.asarray(values, dtype=float) for name, values in nets.items()}

    def has(self, name):
        return name in self.nets

    def vector(self, name):
        return self.nets[name]


def write_deck(folder, body, name="deck.sp"):
    path = folder / name
    path.write_text("test deck\n" + body)
    return str(path)


def by_name(report):
    return {entry.device.name: entry for entry in report.devices}


# NETLIST

def test_case_netlist_is_flattened():
    devices = load_devices(TOP)
    found = [(d.name, d.kind, d.drain, d.gate, d.source, d.bulk) for d in devices]
    assert found == [
        ("xa.xmn", "nmos", "mid", "in", "0", "0"),
        ("xa.xmp", "pmos", "mid", "in", "vdd", "xa.nw"),
        ("xb.xmn", "nmos", "out", "mid", "0", "0"),
        ("xb.xmp", "pmos", "out", "mid", "vdd", "xb.nw"),
    ]


def test_nested_hierarchy_and_kit_cells(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    monkeypatch.setenv("PDK_ROOT", str(kit))
    (tmp_path / "cells.inc").write_text(
        ".SUBCKT sg13g2_inv_1 A Y VDD VSS\n"
        "XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
        "XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
        ".ENDS\n"
    )
    deck = write_deck(
        tmp_path,
        f".include {kit}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib\n"
        ".include 'cells.inc'\n"
        ".subckt trip a c0 v2 out vss\n"
        "xmn1 c0 a v2 vss sg13_lv_nmos w=4u l=0.13u\n"
        "xinv a abar v2 vss sg13g2_inv_1\n"
        "cfly abar c0 1p\n"
        ".ends trip\n"
        ".subckt core p1 v2 out\n"
        "xtrip0 p1 c0 v2 out gnd trip\n"
        ".ends\n"
        "xdut clk v2 out core\n"
        "cout out 0 1n\n"
        ".end\n",
    )
    found = [(d.name, d.drain, d.gate, d.source, d.bulk) for d in load_devices(deck)]
    assert found == [
        ("xdut.xtrip0.xmn1", "xdut.c0", "clk", "v2", "0"),
        ("xdut.xtrip0.xinv.xn", "xdut.xtrip0.abar", "clk", "0", "0"),
        ("xdut.xtrip0.xinv.xp", "xdut.xtrip0.abar", "clk", "v2", "v2"),
    ]


@pytest.mark.parametrize(
    "body, message",
    [
        ("x1 a b c d nokit_nmos w=1u\n", r"deck\.sp:2: x1 instances nokit_nmos, which is neither defined nor a sg13_lv device"),
        ("x1 a b c d sg13_hv_nmos w=1u\n", r"x1 is a sg13_hv_nmos, only sg13_lv devices are expected"),
        ("x1 a b c sg13_lv_nmos w=1u\n", r"x1 \(sg13_lv_nmos\) has 3 nodes, d g s b expected"),
        ("m1 a b c d nmos\n", r"element m1 is not covered by the stress monitor"),
        (".subckt s a b\nx1 a b a b sg13_lv_nmos\n", r"\.subckt s has no \.ends"),
        (".subckt s a b\n.ends\nx2 s\n", r"x2 needs nodes and a subckt name"),
        (".subckt s a b\n.ends\nx2 a b c s\n", r"x2 has 3 nodes, subckt s has 2 ports"),
        (".subckt s a b\nx1 a b s\n.ends\nx2 a b s\n", r"subckt s instances itself"),
        (".include nothere.inc\n", r"nothere\.inc: cannot read netlist"),
        (".tarn 1n 10n\n", r"deck\.sp:2: unknown card \.tarn"),
        ("+ w=1u\n", r"continuation line with nothing to continue"),
        (".subckt s a b\nx1 a b a b sg13_lv_nmos\n.ends\n.subckt s a b\nx1 b a a b sg13_lv_nmos\n.ends\n",
         r"subckt s defined twice, differently from .*deck\.sp:2"),
    ],
)
def test_netlist_errors(tmp_path, body, message):
    deck = write_deck(tmp_path, body)
    with pytest.raises(LedrailError, match=message):
        load_devices(deck)


def test_identical_subckt_twice_is_read_once(tmp_path):
    cell = ".subckt s a b\nx1 a b a b sg13_lv_nmos\n.ends\n"
    deck = write_deck(tmp_path, cell + cell + "xs p q s\n")
    assert [device.name for device in load_devices(deck)] == ["xs.x1"]


def test_missing_netlist():
    with pytest.raises(LedrailError, match=r"nothere\.sp: cannot read netlist"):
        load_devices(os.path.join(CASES, "nothere.sp"))


# MEASUREMENT ON THE CASE RAW FILE

def test_case_raw_file():
    report = measure(rawfile.read(RAW), load_devices(TOP), 1.2)
    table = {
        name: (
            round(entry.vgs, 9), round(entry.vgs_time * 1e9, 6),
            round(entry.vgd, 9), round(entry.vgd_time * 1e9, 6),
            round(entry.vds, 9), round(entry.vds_time * 1e9, 6),
            round(entry.junction, 9), round(entry.forward, 9),
        )
        for name, entry in by_name(report).items()
    }
    assert table == {
        "xa.xmn": (1.4, 2, 2.6, 5, 2.6, 5, 2.6, 0.0),
        "xa.xmp": (1.2, 0, 2.6, 5, 1.4, 5, 1.2, 1.4),
        "xb.xmn": (2.6, 5, 2.6, 5, 0.3, 8, 0.0, 0.3),
        "xb.xmp": (1.4, 5, 2.6, 5, 1.5, 8, 3.0, 0.0),
    }
    assert report.ratio == pytest.approx(2.6 / 1.2, rel=1e-12)
    assert report.junction_v == pytest.approx(3.0, rel=1e-12)
    assert report.forward_v == pytest.approx(1.4, rel=1e-12)


def test_case_raw_file_windows():
    wave = rawfile.read(RAW)
    devices = load_devices(TOP)
    assert measure(wave, devices, 1.2, 0, 4e-9).ratio == pytest.approx(1.4 / 1.2, rel=1e-12)
    assert measure(wave, devices, 1.2, 6e-9, 10e-9).ratio == pytest.approx(1.5 / 1.2, rel=1e-12)
    # half way up the 4 ns to 5 ns edge of mid the drain sits at 1.9 V
    assert by_name(measure(wave, devices, 1.2, 0, 4.5e-9))["xa.xmn"].vds == pytest.approx(1.9, rel=1e-12)


def test_unsaved_net_is_named(tmp_path):
    deck = write_deck(tmp_path, ".include " + os.path.join(CASES, "stress_cell.inc") + "\nxc vdd in mid hidden cell\n")
    with pytest.raises(LedrailError, match=r"stress\.raw: device nets not saved: hidden, xc\.nw"):
        measure(rawfile.read(RAW), load_devices(deck), 1.2)


def test_measure_errors():
    wave = Wave([0, 1e-9], d=[1, 1], g=[0, 0])
    devices = load_devices(os.path.join(CASES, "stress_top.sp"))
    with pytest.raises(LedrailError, match="vdd must be positive"):
        measure(wave, devices, 0)
    with pytest.raises(LedrailError, match="no sg13_lv devices"):
        measure(wave, [], 1.2)
    with pytest.raises(LedrailError, match="outside the data"):
        measure(rawfile.read(RAW), devices, 1.2, 0, 20e-9)


# WORST PICKS

def two_device_deck(tmp_path, worst_first):
    lines = ["xbig dbig g 0 0 sg13_lv_nmos w=1u\n", "xsmall dsmall g 0 0 sg13_lv_nmos w=1u\n"]
    if not worst_first:
        lines.reverse()
    return write_deck(tmp_path, "".join(lines))


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_device_in_either_order(tmp_path, worst_first):
    wave = Wave([0, 1e-9, 2e-9, 3e-9], g=[0, 0, 0, 0], dbig=[0, 1.5, 0, 0], dsmall=[0, 0, 1.3, 0])
    report = measure(wave, load_devices(two_device_deck(tmp_path, worst_first)), 1.2)
    assert report.worst_device.device.name == "xbig"
    assert [entry.device.name for entry in report.ranked()] == ["xbig", "xsmall"]
    assert report.ratio == pytest.approx(1.25, rel=1e-12)


@pytest.mark.parametrize(
    "winner, gate, drain, source",
    [
        ("vgs", 1.5, 0.9, 0.0),
        ("vgd", 1.5, 0.0, 0.8),
        ("vds", 0.7, 1.5, 0.0),
    ],
)
def test_each_terminal_pair_can_win(tmp_path, winner, gate, drain, source):
    deck = write_deck(tmp_path, "xm d g s 0 sg13_lv_nmos\n")
    time = [0, 1e-9, 2e-9]
    wave = Wave(time, d=[0, drain, 0], g=[0, gate, 0], s=[0, source, 0])
    entry = measure(wave, load_devices(deck), 1.2).devices[0]
    values = {"vgs": entry.vgs, "vgd": entry.vgd, "vds": entry.vds}
    assert values == pytest.approx({
        "vgs": abs(gate - source), "vgd": abs(gate - drain), "vds": abs(drain - source)
    }, rel=1e-12)
    assert max(values, key=values.get) == winner
    assert getattr(entry, winner + "_time") == 1e-9
    assert measure(wave, load_devices(deck), 1.2).ratio == pytest.approx(1.25, rel=1e-12)


def test_negative_gate_counts_by_magnitude(tmp_path):
    deck = write_deck(tmp_path, "xm d g s 0 sg13_lv_nmos\n")
    wave = Wave([0, 1e-9, 2e-9], d=[0.2, 0.2, 0.2], g=[0.5, 0.5, -1.1], s=[0, 0, 0])
    entry = measure(wave, load_devices(deck), 1.2).devices[0]
    assert entry.vgs == pytest.approx(1.1, rel=1e-12)
    assert entry.vgs_time == 2e-9
    assert entry.vgd == pytest.approx(1.3, rel=1e-12)


# JUNCTIONS

def test_nmos_junctions(tmp_path):
    deck = write_deck(tmp_path, "xm d g s b sg13_lv_nmos\n")
    time = [0, 1e-9, 2e-9, 3e-9]
    wave = Wave(time, d=[0, 4.0, 0, -0.25], g=[0, 0, 0, 0], s=[0, 0, 2.4, 0], b=[0, 0, 0, 0])
    entry = measure(wave, load_devices(deck), 1.2).devices[0]
    assert entry.junction == pytest.approx(4.0, rel=1e-12)
    assert entry.junction_time == 1e-9
    assert entry.forward == pytest.approx(0.25, rel=1e-12)
    assert entry.forward_time == 3e-9


def test_pmos_junctions(tmp_path):
    deck = write_deck(tmp_path, "xm d g s nw sg13_lv_pmos\n")
    time = [0, 1e-9, 2e-9, 3e-9]
    wave = Wave(
        time,
        d=[2.0, 3.5, 3.0, 3.0], g=[3.0, 3.0, 3.0, 3.0], s=[3.0, 3.0, 3.0, 3.0], nw=[3.0, 3.3, 3.6, 3.0],
    )
    entry = measure(wave, load_devices(deck), 1.2).devices[0]
    assert entry.junction == pytest.approx(3.6, rel=1e-12)
    assert entry.junction_time == 2e-9
    assert entry.forward == pytest.approx(0.2, rel=1e-12)
    assert entry.forward_time == 1e-9


# JUNCTION CURRENT

WELL_DECK = "xa c g out out sg13_lv_pmos\nxb out g d out sg13_lv_pmos\nxc a g v2 v2 sg13_lv_pmos\nxn c g out 0 sg13_lv_nmos\n"


def junction_wave(**currents):
    time = [0, 1e-6, 2e-6, 3e-6, 4e-6]
    nets = {f"i(@n.{name}.nsg13_lv_pmos[{part}])": values
            for name, parts in currents.items() for part, values in parts.items()}
    return Wave(time, **nets)


def test_junction_vectors_name_the_kit_instance(tmp_path):
    devices = load_devices(write_deck(tmp_path, WELL_DECK))
    assert junction_vectors(devices[0]) == ["i(@n.xa.nsg13_lv_pmos[ijs])", "i(@n.xa.nsg13_lv_pmos[ijd])"]
    assert junction_vectors(devices[3]) == ["i(@n.xn.nsg13_lv_nmos[ijs])", "i(@n.xn.nsg13_lv_nmos[ijd])"]


def test_junction_current_sums_the_chosen_well(tmp_path):
    devices = load_devices(write_deck(tmp_path, WELL_DECK))
    zero = [0, 0, 0, 0, 0]
    wave = junction_wave(
        xa={"ijs": [0, 10e-6, 30e-6, 10e-6, 0], "ijd": zero},
        xb={"ijs": zero, "ijd": [0, 0, 20e-6, 20e-6, 0]},
        xc={"ijs": [1e-3] * 5, "ijd": [1e-3] * 5},
    )
    peak, mean, count = junction_current(wave, devices, ["out"])
    assert count == 2
    assert peak == pytest.approx(50e-6, rel=1e-12)
    # trapezoids of 5, 30, 40 and 15 uA us over 4 us
    assert mean == pytest.approx(22.5e-6, rel=1e-12)
    peak, mean, _ = junction_current(wave, devices, ["out"], 2e-6, 3e-6)
    assert peak == pytest.approx(50e-6, rel=1e-12)
    assert mean == pytest.approx(40e-6, rel=1e-12)


def test_junction_current_needs_every_vector(tmp_path):
    devices = load_devices(write_deck(tmp_path, WELL_DECK))
    zero = [0, 0, 0, 0, 0]
    wave = junction_wave(xa={"ijs": zero, "ijd": zero}, xb={"ijs": zero})
    with pytest.raises(LedrailError, match=r"junction currents not saved: i\(@n\.xb\.nsg13_lv_pmos\[ijd\]\)"):
        junction_current(wave, devices, ["out"])


def test_junction_current_needs_a_device_on_the_well(tmp_path):
    devices = load_devices(write_deck(tmp_path, WELL_DECK))
    with pytest.raises(LedrailError, match="no sg13_lv_pmos with its n-well on vddx"):
        junction_current(junction_wave(), devices, ["vddx"])


# COMMAND LINE

def run(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "ledrail.stress", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def test_command_line():
    result = run(RAW, TOP, "--vdd", "1.2", "--window", "early:0:4n", "--window", "late:6n:10n", "--top", "2")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-5:] == [
        "ratio_early = 1.1667",
        "ratio_late = 1.2500",
        "ratio = 2.1667",
        "junction_v = 3.000",
        "forward_v = 1.400",
    ]
    rows = lines[1:-5]
    assert [row.split()[0] for row in rows] == ["xa.xmn", "xa.xmp"]


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["nothere.raw", TOP, "--vdd", "1.2"], r"nothere\.raw: cannot read raw file"),
        ([RAW, TOP], r"--vdd"),
        ([RAW, TOP, "--vdd", "1.2", "--window", "early:4n"], r"window 'early:4n' is not NAME:START:STOP"),
        ([RAW, TOP, "--vdd", "1.2", "--window", "late:6n:20n"], r"outside the data"),
        ([RAW, TOP, "--vdd", "zero"], r"not a number: 'zero'"),
    ],
)
def test_command_line_errors(arguments, message):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert __import__("re").search(message, lines[0])
