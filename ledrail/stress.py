import argparse
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from ledrail import LedrailError, parse_number
from ledrail import rawfile
from ledrail.power import average, window

MOS_KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# Kit subcircuits with no MOS gate in them. They are passed over, so a deck with
# its MIM capacitors and poly resistors can be read without the kit's model files.
KIT_PASSIVES = {"cap_cmim", "cap_rfcmim", "rsil", "rppd", "rhigh", "ptap1", "ntap1"}

GROUND = {"0", "gnd"}

IGNORED_CARDS = {
    ".param", ".option", ".options", ".temp", ".end", ".endl", ".tran", ".op", ".dc", ".ac",
    ".save", ".print", ".plot", ".probe", ".ic", ".nodeset", ".meas", ".measure", ".model",
    ".func", ".csparam", ".width", ".four", ".title",
}

# R, C, L, K, sources, switches and XSPICE models hold no sg13_lv gate
IGNORED_ELEMENTS = set("rclkvibefghasw")


@dataclass
class Card:
    text: str
    path: str
    line: int

    def where(self):
        return f"{self.path}:{self.line}"


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    card: Card


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list
    card: Card


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    origin: str


@dataclass
class DeviceStress:
    device: Device
    vgs: float
    vgs_time: float
    vgd: float
    vgd_time: float
    vds: float
    vds_time: float
    junction: float
    junction_time: float
    forward: float
    forward_time: float

    @property
    def worst(self):
        return max(self.vgs, self.vgd, self.vds)


@dataclass
class StressReport:
    devices: list
    vdd: float
    start: float
    stop: float

    def ranked(self):
        return sorted(self.devices, key=lambda entry: entry.worst, reverse=True)

    @property
    def worst_device(self):
        return self.ranked()[0]

    @property
    def ratio(self):
        return self.worst_device.worst / self.vdd

    @property
    def junction_v(self):
        return max(entry.junction for entry in self.devices)

    @property
    def forward_v(self):
        return max(entry.forward for entry in self.devices)


# NETLIST READING

def strip_comment(text):
    text = text.split(";", 1)[0]
    text = re.split(r"\s\$", text, maxsplit=1)[0]
    return text.rstrip()


def read_cards(path, top, stack):
    path = os.path.abspath(path)
    if path in stack:
        raise LedrailError(f"{path}: included from itself ({' -> '.join(stack)})")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LedrailError(f"{path}: cannot read netlist ({error.strerror})") from None

    # join continuation lines
    cards = []
    in_control = False
    for number, line in enumerate(lines, start=1):
        if top and number == 1:
            continue
        stripped = line.strip()
        word = stripped.split(None, 1)[0].lower() if stripped else ""
        if in_control:
            if word == ".endc":
                in_control = False
            continue
        if word == ".control":
            in_control = True
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise LedrailError(f"{path}:{number}: continuation line with nothing to continue")
            cards[-1].text += " " + strip_comment(stripped[1:])
            continue
        cards.append(Card(strip_comment(stripped), path, number))
    if in_control:
        raise LedrailError(f"{path}: .control without .endc")

    # follow includes
    folder = os.path.dirname(path)
    expanded = []
    for card in cards:
        fields = card.text.split(None, 1)
        if fields and fields[0].lower() in (".include", ".inc"):
            if len(fields) < 2:
                raise LedrailError(f"{card.where()}: .include without a file")
            target = fields[1].strip().strip("'\"")
            if is_kit_path(target):
                continue
            if not os.path.isabs(target):
                target = os.path.join(folder, target)
            expanded.extend(read_cards(target, False, stack + (path,)))
        else:
            expanded.append(card)
    return expanded


def is_kit_path(target):
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root or not os.path.isabs(target):
        return False
    root = os.path.abspath(kit_root)
    return os.path.commonpath([root, os.path.abspath(target)]) == root


def tokenize(text):
    # params may be written as "w = {2*wn}", so bind every "=" to its neighbours first
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = []
    current = ""
    depth = 0
    quoted = False
    for char in text:
        if char == "'":
            quoted = not quoted
        elif not quoted and char in "{(":
            depth += 1
        elif not quoted and char in "})":
            depth -= 1
        if char.isspace() and depth <= 0 and not quoted:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def positional(tokens):
    for position, token in enumerate(tokens):
        if "=" in token or token == "params:":
            return tokens[:position]
    return tokens


def shape(subcircuit):
    return subcircuit.ports, [(entry.name, entry.nodes, entry.model) for entry in subcircuit.instances]


def parse_netlist(path):
    cards = read_cards(path, True, ())
    subcircuits = {}
    top = []
    globals_ = set()
    current = None

    for card in cards:
        text = card.text.lower()
        tokens = tokenize(text)
        if not tokens:
            continue
        word = tokens[0]

        if word == ".subckt":
            if current is not None:
                raise LedrailError(f"{card.where()}: nested .subckt inside {current.name} is not supported")
            names = positional(tokens)
            if len(names) < 2:
                raise LedrailError(f"{card.where()}: .subckt without a name")
            current = Subcircuit(names[1], names[2:], [], card)
            continue
        if word == ".ends":
            if current is None:
                raise LedrailError(f"{card.where()}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1] != current.name:
                raise LedrailError(f"{card.where()}: .ends {tokens[1]} closes subckt {current.name}")
            # A cell listed on its own and again inside its parent's file comes twice,
            # which is harmless only while both copies are the same circuit
            first = subcircuits.get(current.name)
            if first is not None and shape(first) != shape(current):
                raise LedrailError(f"{current.card.where()}: subckt {current.name} defined twice, "
                                   f"differently from {first.card.where()}")
            subcircuits.setdefault(current.name, current)
            current = None
            continue
        if word == ".global":
            globals_.update(tokens[1:])
            continue
        if word == ".lib":
            continue
        if word.startswith("."):
            if word in IGNORED_CARDS:
                continue
            raise LedrailError(f"{card.where()}: unknown card {word}")

        letter = word[0]
        if letter == "x":
            names = positional(tokens)
            if len(names) < 3:
                raise LedrailError(f"{card.where()}: instance {word} needs nodes and a subckt name")
            instance = Instance(word, names[1:-1], names[-1], card)
            (current.instances if current is not None else top).append(instance)
        elif letter in IGNORED_ELEMENTS:
            continue
        else:
            raise LedrailError(
                f"{card.where()}: element {word} is not covered by the stress monitor "
                "(devices must be X instances of sg13_lv_nmos or sg13_lv_pmos)"
            )

    if current is not None:
        raise LedrailError(f"{current.card.where()}: .subckt {current.name} has no .ends")
    return top, subcircuits, globals_


def flatten(instances, subcircuits, globals_, prefix, netmap, devices, stack):
    def net(node):
        if node in GROUND:
            return "0"
        if node in globals_:
            return node
        if node in netmap:
            return netmap[node]
        return prefix + node

    for instance in instances:
        name = prefix + instance.name
        nodes = [net(node) for node in instance.nodes]
        model = instance.model
        where = instance.card.where()

        if model in MOS_KINDS:
            if len(nodes) != 4:
                raise LedrailError(f"{where}: {name} ({model}) has {len(nodes)} nodes, d g s b expected")
            devices.append(Device(name, MOS_KINDS[model], *nodes, where))
        elif model.startswith("sg13_hv"):
            raise LedrailError(f"{where}: {name} is a {model}, only sg13_lv devices are expected")
        elif model in subcircuits:
            definition = subcircuits[model]
            if model in stack:
                raise LedrailError(f"{where}: subckt {model} instances itself")
            if len(nodes) != len(definition.ports):
                raise LedrailError(
                    f"{where}: {name} has {len(nodes)} nodes, subckt {model} has {len(definition.ports)} ports"
                )
            ports = dict(zip(definition.ports, nodes))
            flatten(definition.instances, subcircuits, globals_, name + ".", ports, devices, stack + (model,))
        elif model in KIT_PASSIVES:
            continue
        else:
            raise LedrailError(f"{where}: {name} instances {model}, which is neither defined nor a sg13_lv device")


def load_devices(netlist_path):
    top, subcircuits, globals_ = parse_netlist(netlist_path)
    devices = []
    flatten(top, subcircuits, globals_, "", {}, devices, ())
    return devices


# MEASUREMENT

def worst_of(time, values):
    position = int(np.argmax(values))
    return float(values[position]), float(time[position])


def require_saved(wave, names, what):
    """Fails with the first few of names that the waveform does not hold."""
    missing = [name for name in names if not wave.has(name)]
    if missing:
        shown = ", ".join(missing[:5])
        more = f" and {len(missing) - 5} more" if len(missing) > 5 else ""
        raise LedrailError(f"{wave.path}: {what} not saved: {shown}{more}")


def measure(wave, devices, vdd, start=None, stop=None):
    if not vdd > 0:
        raise LedrailError(f"vdd must be positive, got {vdd:g} V")
    if not devices:
        raise LedrailError("no sg13_lv devices to measure")

    require_saved(wave, sorted({node for device in devices
                                for node in (device.drain, device.gate, device.source, device.bulk)
                                if node != "0"}), "device nets")

    time = wave.time
    cache = {}

    def voltage(node):
        if node not in cache:
            values = np.zeros_like(time) if node == "0" else wave.vector(node)
            cache[node] = window(time, values, start, stop)[1]
        return cache[node]

    clipped_time = window(time, time, start, stop)[0]
    results = []
    for device in devices:
        drain = voltage(device.drain)
        gate = voltage(device.gate)
        source = voltage(device.source)
        bulk = voltage(device.bulk)

        vgs = worst_of(clipped_time, np.abs(gate - source))
        vgd = worst_of(clipped_time, np.abs(gate - drain))
        vds = worst_of(clipped_time, np.abs(drain - source))
        if device.kind == "nmos":
            junction = worst_of(clipped_time, np.maximum(drain, source))
            forward = worst_of(clipped_time, np.maximum(bulk - drain, bulk - source))
        else:
            junction = worst_of(clipped_time, bulk)
            forward = worst_of(clipped_time, np.maximum(drain - bulk, source - bulk))
        results.append(DeviceStress(device, *vgs, *vgd, *vds, *junction, *forward))

    return StressReport(results, vdd, float(clipped_time[0]), float(clipped_time[-1]))


# JUNCTION CURRENT

def junction_vectors(device):
    """The kit's PSP instance inside a sg13_lv device reports each junction's current."""
    model = next(name for name, kind in MOS_KINDS.items() if kind == device.kind)
    return [f"i(@n.{device.name}.n{model}[{part}])" for part in ("ijs", "ijd")]


def in_wells(devices, wells):
    """The PMOS whose n-well is on one of the nets in wells."""
    wells = set(wells)
    chosen = [device for device in devices if device.kind == "pmos" and device.bulk in wells]
    if not chosen:
        raise LedrailError(f"no sg13_lv_pmos with its n-well on {', '.join(sorted(wells))}")
    return chosen


def junction_current(wave, devices, wells, start=None, stop=None):
    """Peak and mean of the summed junction current of the PMOS in the given n-wells.

    The instance reports forward junction current as positive.
    """
    chosen = in_wells(devices, wells)
    names = [name for device in chosen for name in junction_vectors(device)]
    require_saved(wave, names, "junction currents")
    total = sum(wave.vector(name) for name in names)
    peak = float(np.max(window(wave.time, total, start, stop)[1]))
    return peak, average(wave.time, total, start, stop), len(chosen)


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise LedrailError(message)


def parse_window(text):
    fields = text.split(":")
    if len(fields) != 3 or not re.fullmatch(r"[A-Za-z0-9_]+", fields[0]):
        raise LedrailError(f"window {text!r} is not NAME:START:STOP")
    start = parse_number(fields[1])
    stop = parse_number(fields[2])
    if not stop > start:
        raise LedrailError(f"window {text!r} ends before it starts")
    return fields[0], start, stop


def table(report, top):
    rows = report.ranked()
    if top is not None:
        rows = rows[:top]
    width = max(len("device"), *(len(entry.device.name) for entry in rows))
    lines = [
        f"{'device':<{width}}  kind  {'|vgs|':>6} {'at_ns':>8}  {'|vgd|':>6} {'at_ns':>8}  "
        f"{'|vds|':>6} {'at_ns':>8}  {'junct':>6}  {'fwd':>6}"
    ]
    for entry in rows:
        lines.append(
            f"{entry.device.name:<{width}}  {entry.device.kind}  "
            f"{entry.vgs:6.3f} {entry.vgs_time * 1e9:8.2f}  "
            f"{entry.vgd:6.3f} {entry.vgd_time * 1e9:8.2f}  "
            f"{entry.vds:6.3f} {entry.vds_time * 1e9:8.2f}  "
            f"{entry.junction:6.3f}  {entry.forward:6.3f}"
        )
    return lines


def main(argv=None):
    parser = Parser(prog="python3 -m ledrail.stress", description="Worst sg13_lv terminal voltages from an ngspice raw file.")
    parser.add_argument("raw")
    parser.add_argument("netlist")
    parser.add_argument("--vdd", required=True, help="applied supply in volts")
    parser.add_argument("--window", action="append", default=[], metavar="NAME:START:STOP")
    parser.add_argument("--top", type=int, metavar="N", help="print only the N worst devices")

    try:
        options = parser.parse_args(argv)
        vdd = parse_number(options.vdd)
        if options.top is not None and options.top < 1:
            raise LedrailError(f"--top must be at least 1, got {options.top}")
        windows = [parse_window(text) for text in options.window]
        names = [name for name, _, _ in windows]
        if len(set(names)) != len(names):
            raise LedrailError("window names repeat")

        devices = load_devices(options.netlist)
        wave = rawfile.read(options.raw)
        whole = measure(wave, devices, vdd)
        parts = [(name, measure(wave, devices, vdd, start, stop)) for name, start, stop in windows]
    except LedrailError as error:
        print(f"ledrail.stress: {error}", file=sys.stderr)
        return 1

    for line in table(whole, options.top):
        print(line)
    for name, report in parts:
        print(f"ratio_{name} = {report.ratio:.4f}")
    print(f"ratio = {whole.ratio:.4f}")
    print(f"junction_v = {whole.junction_v:.3f}")
    print(f"forward_v = {whole.forward_v:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
