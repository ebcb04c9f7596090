#!/usr/bin/env python3
"""usage: cosim_deck.py RUN_FOLDER NETLIST OUT_FOLDER [--delay S] [--edge PORT=S ...]

Copies a whole-pump run folder's deck with the control swapped for the routed netlist under Icarus.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

CTRL_LINE = re.compile(r"^(XCTRL\s+.*\s)ledrail_ctrl\s*$", re.IGNORECASE | re.MULTILINE)
IC_ENTRY = re.compile(r"v\(\s*([^)\s]+)\s*\)\s*=\s*(\{[^}]*\}|\S+)", re.IGNORECASE)
CTRL_PREFIX = "xdut.xctrl."
SUPPLY_PINS = ("VDD", "VSS")
OPEN_AT = 1e-9   # the held outputs follow the logic from here (s)

# Rise and fall ramps of RUN0 and RUN1, from a transistor start-up run at tt (10 to 90% in 153 ps
# and 102 ps) scaled to a full ramp. With the 340 ps default delay, both land within 10 ps of
# that run's clock-to-output delays (426 ps and 408 ps).
DEFAULT_EDGE = 100e-12
EDGES = {"run0": 190e-12, "run1": 127e-12}


class DeckError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error.strerror}")


# ROUTED NETLIST PORTS

def verilog_ports(netlist):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", read(netlist), flags=re.S)
    header = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;", text)
    if not header:
        raise DeckError(f"{netlist}: no module header")
    ports = [name.strip() for name in header.group(2).split(",") if name.strip()]
    directions = {}
    for kind, names in re.findall(r"\b(input|output)\s+([^;]+);", text):
        if "[" in names:
            raise DeckError(f"{netlist}: vector port in '{kind} {names}', only single bits are bridged")
        for name in names.split(","):
            directions[name.strip()] = kind
    missing = [name for name in ports if name not in directions]
    if missing:
        raise DeckError(f"{netlist}: no direction for port {', '.join(missing)}")
    inputs = [name for name in ports if directions[name] == "input"]
    outputs = [name for name in ports if directions[name] == "output"]
    return header.group(1), inputs, outputs


def subckt_pins(cells, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", cells, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise DeckError(f"cells.spice has no .subckt {name}")
    return match.group(1).split()


# INITIAL STATE

def split_ic(deck):
    """The deck with the control's own .ic entries taken out, and those entries."""
    control = {}

    def keep(line):
        entries = IC_ENTRY.findall(line)
        kept = []
        for node, value in entries:
            if node.lower().startswith(CTRL_PREFIX):
                control[node.lower()[len(CTRL_PREFIX):]] = value
            else:
                kept.append(f"v({node})={value}")
        return ".ic " + " ".join(kept) if kept else "* .ic of the control dropped"

    lines = [keep(line) if line.lower().startswith(".ic") else line for line in deck.splitlines()]
    return "\n".join(lines) + "\n", control


def output_states(control, outputs):
    """Initial level of each output from the .ic of its flip-flop's Q (net5 in the kit's dfrbpq)."""
    states = {}
    for name in outputs:
        value = control.get(f"x{name}.net5")
        if value is None:
            raise DeckError(f"the deck sets the control's state by .ic but not {CTRL_PREFIX}x{name}.net5")
        states[name] = value.strip("{}")
    return states


# VERILOG WRAPPER

def wrapper(module, inputs, outputs, preset):
    ports = ", ".join([f"input {name}" for name in inputs] + [f"output {name}" for name in outputs])
    lines = ["`timescale 1ns/1ps", f"module {module}_cosim ({ports});"]
    if preset:
        # Resets the logic and clocks it more often than the rest count needs, all at time zero and
        # with the deck's own RNG, so that it holds the state the transistor deck sets by .ic
        clock, enable = inputs[0], inputs[1]
        lines += [
            "  reg preset = 1'b1;",
            "  reg clock_preset = 1'b0;",
            "  reg enable_preset = 1'b0;",
            f"  wire clock_logic = preset ? clock_preset : {clock};",
            f"  wire enable_logic = preset ? enable_preset : {enable};",
        ]
        connections = [f".{clock}(clock_logic)", f".{enable}(enable_logic)"]
        connections += [f".{name}({name})" for name in inputs[2:] + outputs]
        lines += [f"  {module} gates ({', '.join(connections)});", "",
                  "  initial begin",
                  "    #0 #0 #0 enable_preset = 1'b1;",
                  "    repeat (16) begin",
                  "      #0 #0 #0 clock_preset = 1'b1;",
                  "      #0 #0 #0 clock_preset = 1'b0;",
                  "    end",
                  "    #0 #0 #0 preset = 1'b0;",
                  "  end"]
    else:
        connections = [f".{name}({name})" for name in inputs + outputs]
        lines.append(f"  {module} gates ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def compile_logic(folder, module, netlist):
    library = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    sources = [os.path.join(library, "sg13g2_stdcell.v"), os.path.join(library, "sg13g2_udp.v")]
    for source in sources:
        if not os.path.isfile(source):
            raise DeckError(f"kit cell model {source} not found (is PDK_ROOT set?)")
    command = ["iverilog", "-g2012", "-s", f"{module}_cosim", "-o", os.path.join(folder, "ctrl.vvp"),
               os.path.join(folder, "ctrl_cosim.v"), os.path.abspath(netlist), *sources]
    result = subprocess.run(command, capture_output=True, text=True)

    # The kit's specify blocks draw 'sorry' notes from Icarus, which ignores them
    notes = [line for line in result.stderr.splitlines() if "sorry: ifnone" not in line]
    if result.returncode != 0:
        raise DeckError("iverilog failed:\n" + "\n".join(notes))
    return notes


# GATE-LEVEL CONTROL

def control_lines(pins, inputs, outputs, states, delay, edges):
    analog_in = [pins[name] for name in inputs]
    analog_out = [pins[name] for name in outputs]
    digital_in = [f"{name}_D" for name in analog_in]
    digital_out = [f"{name}_D" for name in analog_out]
    lines = [
        "* CONTROL AS GATES",
        "* Every bridge and latch delay is 1 ps, so that the control's clock-to-output delay is",
        "* d_cosim's delay and half of the output ramp.",
        f"ACTRL_IN [{' '.join(analog_in)}] [{' '.join(digital_in)}] ctrl_in",
        f"ACTRL [{' '.join(digital_in)}] [{' '.join(digital_out)}] ctrl_gates",
    ]
    if states:
        # d_cosim drives its outputs low through the operating point and until its first output
        # event, so each output goes through a latch that holds the level the deck's .ic gives it
        # and opens at OPEN_AT, once the preset logic has answered
        held = [f"{name}_H" for name in analog_out]
        lines.append(f"VCTRL_OPEN CTRL_OPEN_A 0 pwl(0 0 {OPEN_AT:g} 0 {OPEN_AT + 1e-12:g} 1)")
        lines.append("ACTRL_OPEN [CTRL_OPEN_A] [CTRL_OPEN] ctrl_open")
        for name, source, target in zip(outputs, digital_out, held):
            lines.append(f"ACTRL_HOLD_{name.upper()} {source} CTRL_OPEN NULL NULL {target} NULL ctrl_hold_{name}")
            lines.append(f".model ctrl_hold_{name} d_dlatch data_delay=1e-12 enable_delay=1e-12 "
                         f"rise_delay=1e-12 fall_delay=1e-12 ic={{({states[name]}) > vdd/2 ? 1 : 0}}")
        lines.append(".model ctrl_open adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12")
        digital_out = held
    for name, source, target in zip(outputs, digital_out, analog_out):
        lines.append(f"ACTRL_OUT_{name.upper()} [{source}] [{target}] ctrl_out_{name}")
        lines.append(f".model ctrl_out_{name} dac_bridge out_low=0 out_high={{vdd}} "
                     f"t_rise={edges[name]:g} t_fall={edges[name]:g}")
    lines += [
        ".model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
        f'.model ctrl_gates d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay={delay:g}',
    ]
    return lines


def write_deck(run_folder, netlist, folder, delay, edges):
    if delay >= OPEN_AT:
        raise DeckError(f"--delay {delay:g} must be under the {OPEN_AT:g} s that the outputs are held")
    deck = read(os.path.join(run_folder, "run.sp"))
    cells = read(os.path.join(run_folder, "cells.spice"))
    module, inputs, outputs = verilog_ports(netlist)
    if len(inputs) < 2:
        raise DeckError(f"{netlist}: expected the clock and EN as the first two inputs")

    found = CTRL_LINE.findall(deck)
    if len(found) != 1:
        raise DeckError(f"{run_folder}/run.sp: {len(found)} XCTRL instances of ledrail_ctrl, expected one")
    nodes = found[0].split()[1:]
    names = subckt_pins(cells, "ledrail_ctrl")
    if len(nodes) != len(names):
        raise DeckError(f"XCTRL has {len(nodes)} nodes, .subckt ledrail_ctrl has {len(names)} pins")
    pins = {name.lower(): node for name, node in zip(names, nodes) if name.upper() not in SUPPLY_PINS}
    unknown = sorted(set(pins) ^ set(inputs + outputs))
    if unknown:
        raise DeckError(f"pins and Verilog ports differ: {', '.join(unknown)}")

    unknown = sorted(set(edges) - set(outputs))
    if unknown:
        raise DeckError(f"--edge names {', '.join(unknown)}, not an output of {module}")
    edges = {name: edges.get(name, EDGES.get(name, DEFAULT_EDGE)) for name in outputs}

    deck, control = split_ic(deck)
    states = output_states(control, outputs) if control else {}
    lines = control_lines(pins, inputs, outputs, states, delay, edges)
    deck = CTRL_LINE.sub(lambda match: "\n".join(lines), deck)
    deck = deck.replace(os.path.abspath(run_folder), os.path.abspath(folder))

    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "ctrl_cosim.v"), "w") as handle:
        handle.write(wrapper(module, inputs, outputs, preset=bool(control)))
    notes = compile_logic(folder, module, netlist)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    shutil.copy(os.path.join(run_folder, "cells.spice"), folder)
    spiceinit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    return notes, bool(control)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[2])
    parser.add_argument("run_folder")
    parser.add_argument("netlist")
    parser.add_argument("folder")
    parser.add_argument("--delay", type=float, default=340e-12, help="d_cosim output delay (s)")
    parser.add_argument("--edge", action="append", default=[], metavar="PORT=S",
                        help="0 to 100%% ramp of one output (s)")
    args = parser.parse_args()
    try:
        edges = {}
        for item in args.edge:
            name, _, value = item.partition("=")
            try:
                edges[name] = float(value)
            except ValueError:
                raise DeckError(f"--edge {item}: expected PORT=SECONDS")
        notes, preset = write_deck(args.run_folder, args.netlist, args.folder, args.delay, edges)
    except DeckError as error:
        sys.exit(f"cosim_deck: {error}")
    for note in notes:
        print(note)
    state = "preset to the deck's .ic" if preset else "from reset"
    print(f"wrote {args.folder}/run.sp, control {state}; run: "
          f"cd {args.folder} && PDK=ihp-sg13g2 ngspice -b run.sp > run.log")


if __name__ == "__main__":
    main()
