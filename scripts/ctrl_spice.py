#!/usr/bin/env python3
import argparse
import os
import re
import sys

SUPPLY_PINS = ("VDD", "VSS")

# Output pins of sg13g2_stdcell, from its Liberty files. Every other signal pin is read.
OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "Z", "GCLK", "L_HI", "L_LO"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET_REF = re.compile(rf"^({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?$")
CONSTANT = re.compile(r"\d*\s*'\s*[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+")
DECLARATION = re.compile(r"^(input|output|inout|wire)\b\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", re.S)
MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$", re.S)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")


class NetlistError(Exception):
    pass


def plain_name(name):
    return name[1:] if name.startswith("\\") else name


# KIT CELL LIBRARY

def read_cells(path):
    try:
        with open(path) as handle:
            raw_lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}")

    lines = []
    for line in raw_lines:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            if current:
                current["text"].append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"{path}: .subckt {words[1]} inside {current['name']}")
            pins = [word for word in words[2:] if "=" not in word]
            current = {"name": words[1], "pins": pins, "text": [line]}
        elif current:
            current["text"].append(line)
            if keyword == ".ends":
                cells[current["name"]] = current
                current = None
    if current:
        raise NetlistError(f"{path}: .subckt {current['name']} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# GATE-LEVEL VERILOG

def strip_verilog(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.sub(r"\bendmodule\b", ";endmodule;", text)


def split_names(text):
    return [name.strip() for name in text.split(",") if name.strip()]


def read_verilog(path):
    try:
        with open(path) as handle:
            text = strip_verilog(handle.read())
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}")

    module = None
    widths = {}
    directions = {}
    assigns = []
    instances = []
    ended = False

    for statement in (part.strip() for part in text.split(";")):
        if not statement:
            continue
        if ended:
            raise NetlistError(f"{path}: only one module is supported, found more after endmodule")
        constant = CONSTANT.search(statement)
        if constant:
            raise NetlistError(f"{path}: constant {constant.group(0)} left in the netlist "
                               f"(map it to a tie cell): {statement}")
        if statement == "endmodule":
            ended = True
            continue

        match = MODULE.match(statement)
        if match:
            if module:
                raise NetlistError(f"{path}: only one module is supported")
            module = {"name": plain_name(match.group(1)),
                      "ports": [plain_name(name) for name in split_names(match.group(2))]}
            continue

        if module is None:
            raise NetlistError(f"{path}: statement before module: {statement}")

        match = DECLARATION.match(statement)
        if match:
            kind, msb, lsb, names = match.groups()
            width = abs(int(msb) - int(lsb)) + 1 if msb is not None else 1
            low = min(int(msb), int(lsb)) if msb is not None else None
            for name in split_names(names):
                if not re.fullmatch(IDENTIFIER, name):
                    raise NetlistError(f"{path}: cannot parse declaration: {statement}")
                name = plain_name(name)
                widths[name] = (width, low)
                if kind != "wire":
                    directions[name] = kind
            continue

        match = ASSIGN.match(statement)
        if match:
            assigns.append((match.group(1).strip(), match.group(2).strip(), statement))
            continue

        match = INSTANCE.match(statement)
        if match:
            body = match.group(3)
            connections = CONNECTION.findall(body)
            if CONNECTION.sub("", body).replace(",", "").strip():
                raise NetlistError(f"{path}: only named connections .PIN(net) are supported: {statement}")
            instances.append({"cell": plain_name(match.group(1)), "name": plain_name(match.group(2)),
                              "pins": [(plain_name(pin), net) for pin, net in connections]})
            continue

        raise NetlistError(f"{path}: cannot parse statement: {statement}")

    if module is None:
        raise NetlistError(f"{path}: no module found")
    if not ended:
        raise NetlistError(f"{path}: module {module['name']} has no endmodule")
    for port in module["ports"]:
        if port not in directions:
            raise NetlistError(f"{path}: port {port} has no input or output declaration")
        if directions[port] == "inout":
            raise NetlistError(f"{path}: inout port {port} is not supported")
    return module, widths, directions, assigns, instances


def bits_of(name, widths):
    width, low = widths[name]
    if low is None:
        return [name]
    return [f"{name}[{low + index}]" for index in range(width)]


def resolve(reference, widths, where):
    match = NET_REF.match(reference)
    if not match:
        raise NetlistError(f"cannot parse net {reference!r} in {where}")
    name, index = plain_name(match.group(1)), match.group(2)
    if name not in widths:
        raise NetlistError(f"net {name} is not declared ({where})")
    if index is None:
        return bits_of(name, widths)
    width, low = widths[name]
    if low is None or not low <= int(index) < low + width:
        raise NetlistError(f"bit {reference} is out of range ({where})")
    return [f"{name}[{index}]"]


# NET MERGING

def merge_assigns(assigns, widths, ports):
    parent = {}

    def find(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    for left, right, statement in assigns:
        left_bits = resolve(left, widths, statement)
        right_bits = resolve(right, widths, statement)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"width mismatch in {statement}")
        for left_bit, right_bit in zip(left_bits, right_bits):
            left_root, right_root = find(left_bit), find(right_bit)
            if left_root == right_root:
                continue
            if left_root in ports and right_root in ports:
                raise NetlistError(f"ports {left_root} and {right_root} are joined by an assign, "
                                   "which a subcircuit cannot express")
            if left_root in ports:
                parent[right_root] = left_root
            else:
                parent[left_root] = right_root
    return find


def spice_net(bit, port_bits):
    name = re.sub(r"[^A-Za-z0-9_]", "_", bit)
    return name.upper() if bit in port_bits else name


# SUBCIRCUIT

def convert(verilog_path, cells_path, spice_path):
    cells = read_cells(cells_path)
    module, widths, directions, assigns, instances = read_verilog(verilog_path)

    port_bits = []
    for port in module["ports"]:
        port_bits.extend(bits_of(port, widths))
    input_bits = {bit for port in module["ports"] if directions[port] == "input"
                  for bit in bits_of(port, widths)}
    find = merge_assigns(assigns, widths, set(port_bits))

    # Net names in SPICE ignore case, so distinct Verilog nets must not collide there.
    spice_names = {}
    all_bits = [bit for name in widths for bit in bits_of(name, widths)]
    for bit in all_bits:
        if find(bit) != bit:
            continue
        key = spice_net(bit, port_bits).upper()
        if key in SUPPLY_PINS or key == "0":
            raise NetlistError(f"net {bit} clashes with the supply node {key}")
        if key in spice_names:
            raise NetlistError(f"nets {spice_names[key]} and {bit} are the same node in SPICE")
        spice_names[key] = bit

    drivers = {find(bit): "module input" for bit in input_bits}
    loads = {}
    lines = []
    labels = set()
    used_cells = []
    for instance in instances:
        where = f"instance {instance['name']} ({instance['cell']})"
        cell = cells.get(instance["cell"])
        if cell is None:
            raise NetlistError(f"cell {instance['cell']} of instance {instance['name']} "
                               f"is not in {cells_path}")
        if cell["name"] not in used_cells:
            used_cells.append(cell["name"])

        kit_pins = {pin.upper(): pin for pin in cell["pins"]}
        connected = {}
        for pin, reference in instance["pins"]:
            if pin.upper() not in kit_pins:
                raise NetlistError(f"pin {pin} of {where} is not a pin of {cell['name']}")
            if pin.upper() in SUPPLY_PINS:
                raise NetlistError(f"supply pin {pin} of {where} is connected in the netlist")
            if pin.upper() in connected:
                raise NetlistError(f"pin {pin} of {where} is connected twice")
            if not reference:
                continue
            bits = resolve(reference, widths, where)
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {where} takes one bit, got {reference}")
            connected[pin.upper()] = find(bits[0])

        nets = []
        for pin in cell["pins"]:
            key = pin.upper()
            if key in SUPPLY_PINS:
                nets.append(key)
                continue
            if key not in connected:
                if key not in OUTPUT_PINS:
                    raise NetlistError(f"input pin {pin} of {where} is not connected")
                nets.append(f"{instance['name']}_{pin}_open")
                continue
            bit = connected[key]
            if key in OUTPUT_PINS:
                if bit in drivers:
                    raise NetlistError(f"net {bit} is driven by both {drivers[bit]} and {where}")
                drivers[bit] = where
            else:
                loads.setdefault(bit, where)
            nets.append(spice_net(bit, port_bits))
        # A flip-flop is named after the register that it holds (Yosys appends the cell type after
        # a '$'), or else after the net that it stores, so that a testbench can set its state
        # whatever buffers the flow puts on its output
        label = instance["name"]
        if "Q" in connected:
            register = plain_name(label).split("$")[0]
            label = register if "$" in label and register else connected["Q"]
        label = re.sub(r"[^A-Za-z0-9_]", "_", label).lower()
        if label in labels:
            raise NetlistError(f"two instances would both be named X{label}")
        labels.add(label)
        lines.append(f"X{label} {' '.join(nets)} {cell['name']}")

    # CONNECTIVITY CHECKS
    for bit, where in loads.items():
        if bit not in drivers:
            raise NetlistError(f"net {bit} is undriven (read by {where})")
    for port in module["ports"]:
        if directions[port] != "output":
            continue
        for bit in bits_of(port, widths):
            if find(bit) not in drivers:
                raise NetlistError(f"output {bit} is undriven")

    ports = " ".join(spice_net(bit, port_bits) for bit in port_bits)
    text = [f"* Generated by scripts/ctrl_spice.py from rtl/ledrail_ctrl.sv via {verilog_path}",
            f".subckt {module['name']} {ports} {' '.join(SUPPLY_PINS)}"]
    text += lines
    text += [f".ends {module['name']}", "", f"* Cells copied from {cells_path}"]
    for name in used_cells:
        text += cells[name]["text"] + [""]

    with open(spice_path, "w") as handle:
        handle.write("\n".join(text))
    return len(instances)


def main():
    parser = argparse.ArgumentParser(description="Write a gate-level Verilog netlist as a SPICE subcircuit.")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--cells", help="SPICE file with the cell subcircuits "
                        "(default: sg13g2_stdcell.spice under $PDK_ROOT)")
    arguments = parser.parse_args()

    cells_path = arguments.cells
    if cells_path is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            sys.exit("ctrl_spice: error: PDK_ROOT is not set and no --cells file was given")
        cells_path = os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                                  "spice", "sg13g2_stdcell.spice")

    try:
        count = convert(arguments.verilog, cells_path, arguments.spice)
    except NetlistError as error:
        sys.exit(f"ctrl_spice: error: {error}")
    print(f"ctrl_spice: wrote {arguments.spice} with {count} cells")


if __name__ == "__main__":
    main()
