#!/usr/bin/env python3
import argparse
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ledrail import LedrailError, model, rawfile  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
RANGES = {"hi": (2, 150), "lo": (1, 40)}


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise LedrailError(f"cannot read {path}: {error}") from None


def output_against_load(points_path, model_pattern, png):
    points = read_json(points_path)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for axis, (name, (slices, top)) in zip(axes, RANGES.items()):
        for corner in CORNERS:
            measured = sorted((point["load"], point["vout_v"]) for point in points
                              if point["corner"] == corner and point["range"] == name)
            if not measured:
                raise LedrailError(f"{points_path} has no {name} points at {corner}")
            loads, volts = zip(*measured)
            axis.plot(loads, volts, "o", color=COLOURS[corner], markersize=4, label=f"{corner}, transistors")
            pump, _ = model.read_fit(model_pattern.format(corner=corner))
            sweep = np.linspace(0, top, 61)
            axis.plot(sweep, [model.rails(pump, 1e-6 * load, slices)[1] for load in sweep], "-",
                      color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
        axis.axhline(2.8, color="grey", linestyle=":", linewidth=1)
        axis.set_title(f"{'high' if name == 'hi' else 'low'} range")
        axis.set_xlabel("load (uA)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("OUT (V)")
    axes[1].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(png)
    print(f"wrote {png}")


def startup(raw_pattern, png):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        wave = rawfile.read(raw_pattern.format(corner=corner))
        axis.plot(1e6 * wave.time, wave.vector("out"), color=COLOURS[corner], linewidth=1, label=corner)
    axis.plot(1e6 * wave.time, wave.vector("en"), color="grey", linewidth=0.8, label="EN (fast)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT (V)")
    axis.set_title("start-up under 100 uA, high range")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(png)
    print(f"wrote {png}")


def main():
    parser = argparse.ArgumentParser(description="The datasheet's plots")
    parser.add_argument("--points", default="build/load/points.json", help="output against load, from make load")
    parser.add_argument("--model", default="build/model/{corner}/spec/model_records/{corner}/model.json",
                        help="fitted model of each corner, from make model")
    parser.add_argument("--startup", required=True, help="start-up waveform of each corner, with {corner}")
    args = parser.parse_args()
    try:
        output_against_load(args.points, args.model, "doc/output_load.png")
        startup(args.startup, "doc/startup.png")
    except LedrailError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
