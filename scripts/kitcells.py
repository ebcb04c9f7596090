#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import ctrl_spice  # noqa: E402
from crossings import read_point, tree_state, verdict_faults  # noqa: E402
from ledrail import LedrailError  # noqa: E402
from ledrail.stress import load_devices  # noqa: E402

CONFIG = "benches/kitcells.toml"
DECK = "benches/kitcell.sp"
LIMITS = "signoff/ledrail.limits.toml"
VERILOG = "build/ctrl/ledrail_ctrl.v"
DECKS = "build/kitcells"
RUNS = "build/sim"
CORNERS = ["tt", "slow", "fast"]
WORKERS = 2

CLOCK_PINS = ("CLK", "GATE", "GATE_N")
STORED_PINS = ("Q", "Q_N")
DECK_NETS = {"D": "d", "RESET_B": "rb", "SET_B": "vdd", "SCD": "0", "SCE": "0", "VDD": "vdd", "VSS": "0"}
SAVED_BY_DECK = {"clk", "d", "rb"}

# An output that drives no kit gate in the control is still loaded, by one inverter
SPARE_LOAD = ("sg13g2_inv_1", "A")

WINDOWS = [("clock", "clock edges"), ("clear_high", "clear, CLK high"), ("clear_low", "clear, CLK low")]


class KitError(Exception):
    pass


# CELLS OF THE ROUTED CONTROL

def kit_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    return os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def is_sequential(cell):
    pins = {pin.upper() for pin in cell["pins"]}
    return bool(pins & set(CLOCK_PINS)) and bool(pins & set(STORED_PINS))


def sequential_cells(verilog, cells):
    """Each sequential kit cell of the netlist, with its most heavily loaded instance and that instance's loads."""
    module, widths, directions, assigns, instances = ctrl_spice.read_verilog(verilog)
    ports = {bit for port in module["ports"] for bit in ctrl_spice.bits_of(port, widths)}
    find = ctrl_spice.merge_assigns(assigns, widths, ports)

    def root(reference, where):
        bits = ctrl_spice.resolve(reference, widths, where)
        if len(bits) != 1:
            raise KitError(f"{where}: pin takes one bit, got {reference}")
        return find(bits[0])

    readers = {}
    for instance in instances:
        if instance["cell"] not in cells:
            raise KitError(f"cell {instance['cell']} of {instance['name']} is not in the kit's netlists")
        for pin, reference in instance["pins"]:
            if reference and pin.upper() not in ctrl_spice.OUTPUT_PINS:
                readers.setdefault(root(reference, instance["name"]), []).append((instance["cell"], pin.upper()))

    chosen = {}
    for instance in instances:
        cell = cells[instance["cell"]]
        if not is_sequential(cell):
            continue
        loads = {}
        for pin, reference in instance["pins"]:
            if pin.upper() in STORED_PINS and reference:
                loads[pin.upper()] = readers.get(root(reference, instance["name"]), [])
        count = sum(len(entries) for entries in loads.values())
        best = chosen.get(cell["name"])
        if best is None or count > best["count"]:
            chosen[cell["name"]] = {"instance": instance["name"], "loads": loads, "count": count}
    return chosen


# DECKS

def deck_net(cell, pin):
    key = pin.upper()
    if key in CLOCK_PINS:
        # A clock gate's GATE is its data
        return "d" if key == "GATE" and "CLK" in {name.upper() for name in cell["pins"]} else "clk"
    if key in STORED_PINS:
        return key.lower()
    if key not in DECK_NETS:
        raise KitError(f"{cell['name']}: the deck has no net for pin {pin}")
    return DECK_NETS[key]


def load_lines(cells, output, loads):
    lines = []
    for index, (name, loaded) in enumerate(loads or [SPARE_LOAD]):
        nets = []
        for pin in cells[name]["pins"]:
            key = pin.upper()
            if key == loaded:
                nets.append(output)
            elif key == "VDD":
                nets.append("vdd")
            elif key in ctrl_spice.OUTPUT_PINS:
                nets.append(f"{output}_load{index}_{key.lower()}")
            else:
                nets.append("0")
        lines.append(f"X{output}_load{index} {' '.join(nets)} {name}")
    return lines


def dut_nets(cell, dut):
    """Every net of the cell's devices as placed in the deck, from the stress monitor's own reader."""
    with tempfile.NamedTemporaryFile("w", suffix=".sp", delete=False) as deck:
        deck.write("kit cell nets\n" + "\n".join(cell["text"]) + "\n" + dut + "\n")
    try:
        devices = load_devices(deck.name)
    except LedrailError as error:
        raise KitError(str(error)) from None
    finally:
        os.unlink(deck.name)
    return sorted({net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)
                   if net != "0"} - SAVED_BY_DECK)


def write_deck(cells, name, placed):
    cell = cells[name]
    dut = f"Xdut {' '.join(deck_net(cell, pin) for pin in cell['pins'])} {name}"
    where = f"as {placed['instance']} in {VERILOG}" if placed["instance"] else "by one inverter on each output"
    lines = [f"* Generated by scripts/kitcells.py for {name}, loaded {where}", dut]
    outputs = [pin.upper() for pin in cell["pins"] if pin.upper() in STORED_PINS]
    for output in outputs:
        lines.append(f"* {output}")
        lines += load_lines(cells, output.lower(), placed["loads"].get(output))
    saved = [f"v({net})" for net in dut_nets(cell, dut)]
    for start in range(0, len(saved), 8):
        lines.append(".save " + " ".join(saved[start:start + 8]))

    folder = os.path.join(DECKS, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "dut.inc"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    shutil.copyfile(DECK, os.path.join(folder, "kitcell.sp"))


# RUNS

def corner_supplies():
    with open(LIMITS, "rb") as handle:
        found = {corner["name"]: corner["vdd"] for corner in tomllib.load(handle)["corner"]}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise KitError(f"{LIMITS} has no corner {', '.join(missing)}")
    return found


def command(cell, corner):
    return ["signoff", "sim", CONFIG, "kitcell", "-D", f"cell={cell}", "--corner", corner, "--samples", "0",
            "-j", "1", "--out", f"{RUNS}/kitcell-{cell}-{corner}"]


def simulate(cell, corner, clear):
    words = command(cell, corner)
    out = words[-1]
    shutil.rmtree(out, ignore_errors=True)
    start = time.monotonic()
    done = subprocess.run(words, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(f"{out}.log", "w") as handle:
        handle.write(done.stdout)
    run = {"cell": cell, "corner": corner, "command": " ".join(words), "seconds": time.monotonic() - start,
           "figures": {}, "devices": {}, "faults": []}

    # Run folder and figures
    point, run["figures"], faults = read_point(out, "kitcell", ("run.log", "post.log"))
    run["faults"] += faults
    if point:
        run["folder"] = point
        for log in ("run.log", "post.log"):
            path = os.path.join(point, log)
            if not os.path.exists(path):
                continue
            with open(path, errors="replace") as handle:
                for line in handle:
                    match = re.match(r"(clock|clear_high|clear_low): (\S+) \|(v\w\w)\| .*?, ([-+][0-9.]+ ns from [A-Z_]+ \w+),",
                                     line)
                    if match:
                        run["devices"][match[1]] = (f"{match[2]} {match[3]}", match[4])
    run["faults"] += verdict_faults(done, rf"kitcell {corner}[ :]", run["faults"])

    names = [name for name, _ in WINDOWS if clear or name == "clock"]
    needed = [f"ratio_{name}" for name in names] + [f"{name}_at_ns" for name in names] + ["cpu_s"]
    absent = [figure for figure in needed if run["figures"].get(figure) is None]
    absent += [f"device of {name}" for name in names if name not in run["devices"]]
    if absent:
        run["faults"].append("no value for " + ", ".join(absent))
    return run


# REPORT

def row(run, clear):
    words = [run["cell"], run["corner"]]
    for name, _ in WINDOWS:
        if name != "clock" and not clear:
            words.append("no clear pin")
            continue
        figures = run["figures"]
        device, after = run["devices"][name]
        words.append(f"{float(figures[f'ratio_{name}']):.3f} {device} at {float(figures[f'{name}_at_ns']):.2f} ns "
                     f"({after})")
    words.append(f"{float(run['figures']['cpu_s']):.1f}")
    return words


def main():
    parser = argparse.ArgumentParser(prog="kitcells.py", description="Stress of each kit sequential cell of the "
                                     "routed control alone, at tt, slow and fast")
    parser.add_argument("--cell", action="append", default=[], metavar="NAME",
                        help="run this kit sequential cell in place of the control's, each output loaded by one inverter")
    options = parser.parse_args()

    cells = ctrl_spice.read_cells(kit_library())
    if options.cell:
        chosen = {}
        for name in options.cell:
            if name not in cells or not is_sequential(cells[name]):
                raise KitError(f"{name} is not a sequential cell of the kit")
            chosen[name] = {"instance": None, "loads": {}, "count": 0}
    else:
        chosen = sequential_cells(VERILOG, cells)
        if not chosen:
            raise KitError(f"{VERILOG} holds no sequential kit cell")
    check = subprocess.run(["signoff", "validate", CONFIG], capture_output=True, text=True)
    if check.returncode:
        raise KitError(f"signoff validate {CONFIG} failed: {(check.stdout + check.stderr).strip()}")
    supplies = corner_supplies()
    state = tree_state()

    clears = {}
    for name, placed in chosen.items():
        write_deck(cells, name, placed)
        clears[name] = "RESET_B" in {pin.upper() for pin in cells[name]["pins"]}
        loads = ", ".join(f"{output} drives {len(entries) or 'no'} kit gate inputs"
                          for output, entries in placed["loads"].items())
        if placed["instance"]:
            print(f"{name}: loaded as {placed['instance']} ({loads or 'no output connected'})")
        else:
            print(f"{name}: each output loaded by one inverter")
        if not clears[name]:
            print(f"{name} has no clear pin, so only its clocked stretch is measured")

    os.makedirs(RUNS, exist_ok=True)
    jobs = [(name, corner) for name in chosen for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, name, corner, clears[name]) for name, corner in jobs]
        runs = [future.result() for future in futures]

    header = ["cell", "corner", *(f"{words} (x VDD, device, time, last input edge)" for _, words in WINDOWS),
              "cpu_s"]
    print(f"\nkit sequential cells alone, commit {state['commit']}"
          + (f" with {state['changed']} uncommitted paths" if state["changed"] else ""))
    for run in runs:
        print(f"{run['corner']}: VDD {supplies[run['corner']]:g} V, {run['command']}")
    print(" | ".join(header))
    failed = [run for run in runs if run["faults"]]
    for run in runs:
        if not run["faults"]:
            print(" | ".join(row(run, clears[run["cell"]])))
    for run in failed:
        print(f"error: {run['cell']} at {run['corner']} failed: {'; '.join(run['faults'])}; "
              f"see {command(run['cell'], run['corner'])[-1]}.log", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KitError, ctrl_spice.NetlistError) as error:
        sys.exit(f"kitcells: {error}")
