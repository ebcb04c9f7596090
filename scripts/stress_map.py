#!/usr/bin/env python3
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ledrail import LedrailError, rawfile, stress  # noqa: E402

# DEVICE CLASSES
# By instance path in the top level of spice/ledrail.sp; the first match wins
CLASSES = [
    ("control (kit cells)", r"^xdut\.xctrl\."),
    ("phase generator", r"^xdut\.xpg\."),
    ("soft start", r"^xdut\.xss\."),
    ("error amplifier", r"^xdut\.xea\."),
    ("divider", r"^xdut\.xdiv\."),
    ("discharge", r"^xdut\.xdis\."),
    ("doubler drivers", r"^xdut\.xd[ab][01]\."),
    ("doubler cells", r"^xdut\.xdbl[01]\."),
    ("core (extracted: tripler cells and drivers)", r"^xdut\.xcore\."),
]


def device_class(name):
    for label, pattern in CLASSES:
        if re.match(pattern, name):
            return label
    raise LedrailError(f"device {name} belongs to no class of the stress map")


def stress_map(folder):
    wave = rawfile.read(os.path.join(folder, "stress.raw"))
    devices = stress.load_devices(os.path.join(folder, "run.sp"))
    vdd = float(wave.vector("vdd")[-1])
    report = stress.measure(wave, devices, vdd)
    rows = {}
    for entry in report.devices:
        label = f"{device_class(entry.device.name)}, {entry.device.kind.upper()}"
        worst = rows.setdefault(label, {"count": 0, "vgs": 0.0, "vgd": 0.0, "vds": 0.0, "junction": 0.0, "forward": 0.0})
        worst["count"] += 1
        for key in ("vgs", "vgd", "vds", "junction", "forward"):
            worst[key] = max(worst[key], getattr(entry, key))
    for row in rows.values():
        row["ratio"] = max(row["vgs"], row["vgd"], row["vds"]) / vdd
    return vdd, rows


def rst_table(title, vdd, rows):
    """The datasheet's list-table of one corner."""
    lines = [f".. list-table:: {title} (VDD {vdd:.2f} V)", "   :header-rows: 1", "   :widths: 36 7 9 9 9 9 10 9", ""]
    heads = ["Class", "count", "\\|Vgs\\|", "\\|Vgd\\|", "\\|Vds\\|", "x VDD", "junction", "forward"]
    lines += [f"   * - {heads[0]}"] + [f"     - {head}" for head in heads[1:]]
    for label in sorted(rows):
        row = rows[label]
        cells = [str(row["count"])] + [f"{row[key]:.3f}" for key in ("vgs", "vgd", "vds", "ratio", "junction", "forward")]
        lines += [f"   * - {label}"] + [f"     - {cell}" for cell in cells]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Worst stress of each device class in stress runs")
    parser.add_argument("folders", nargs="+", help="run folders holding stress.raw and run.sp")
    parser.add_argument("--rst", nargs="+", metavar="TITLE", help="write each folder as the datasheet's list-table with this title")
    args = parser.parse_args()
    if args.rst and len(args.rst) != len(args.folders):
        sys.exit("stress_map: --rst needs one title for each folder")
    try:
        for index, folder in enumerate(args.folders):
            vdd, rows = stress_map(folder)
            if args.rst:
                print("\n".join(rst_table(args.rst[index], vdd, rows)) + "\n")
                continue
            print(f"{folder} (VDD {vdd:.2f} V, {sum(row['count'] for row in rows.values())} devices)")
            print(f"{'class':<52} {'count':>5} {'|vgs|':>6} {'|vgd|':>6} {'|vds|':>6} {'x VDD':>6} {'junct':>6} {'fwd':>6}")
            for label in sorted(rows):
                row = rows[label]
                print(f"{label:<52} {row['count']:>5} {row['vgs']:6.3f} {row['vgd']:6.3f} {row['vds']:6.3f} "
                      f"{row['ratio']:6.3f} {row['junction']:6.3f} {row['forward']:6.3f}")
    except LedrailError as error:
        sys.exit(f"stress_map: {error}")


if __name__ == "__main__":
    main()
