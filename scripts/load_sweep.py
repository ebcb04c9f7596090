#!/usr/bin/env python3
import concurrent.futures
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from crossings import SUMMARY, SweepError, list_table, read_values, tree_state  # noqa: E402
from ledrail import LedrailError, power, rawfile  # noqa: E402
from ledrail.post import STEADY_WINDOW  # noqa: E402

CONFIG = "signoff/ledrail.toml"
LIMITS = "signoff/ledrail.limits.toml"
OUT = "build/load"
DOC = "doc/load.rst"
WORKERS = 3
CORNERS = ["tt", "slow", "fast"]
LOADS = {"hi": [0, 25, 50, 75, 100, 125, 150], "lo": [0, 10, 20, 30, 40]}
FIGURES = ["vout_v", "ripple_mv", "eff_pct", "pin_mw"]
SETTLED_MV = 1.0   # the two halves of the steady window agree within this
LOAD_UA = 0.01     # the load current read back agrees with the one asked for within this


def corners():
    with open(LIMITS, "rb") as handle:
        found = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise SweepError(f"{LIMITS} has no corner {', '.join(missing)}")
    return [found[name] for name in CORNERS]


def folder(corner, bench, load):
    return f"{OUT}/{bench}-{corner['name']}-{load}"


def command(corner, bench, load):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner["name"], "--samples", "0",
            "--at", f"vdd={corner['vdd']}", "--at", f"iload={load}", "-j", "1", "--out", folder(corner, bench, load)]


def steady_checks(point, run):
    """Drift across the steady window and the load current that the run really drew."""
    wave = rawfile.read(os.path.join(run, "steady.raw"))
    start, stop = STEADY_WINDOW
    middle = (start + stop) / 2
    vout = wave.vector("out")
    point["drift_mv"] = 1e3 * (power.average(wave.time, vout, middle, stop) - power.average(wave.time, vout, start, middle))
    point["load_ua"] = 1e6 * power.average(wave.time, wave.vector("i(vld)"), start, stop)
    if abs(point["drift_mv"]) > SETTLED_MV:
        point["faults"].append(f"OUT moves {point['drift_mv']:.2f} mV between the halves of the steady window")
    if abs(point["load_ua"] - point["load"]) > LOAD_UA:
        point["faults"].append(f"the load drew {point['load_ua']:.3f} uA, not {point['load']} uA")


def simulate(corner, bench, load):
    words = command(corner, bench, load)
    path = folder(corner, bench, load)
    shutil.rmtree(path, ignore_errors=True)
    start = time.monotonic()
    done = subprocess.run(words, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(f"{path}.log", "w") as handle:
        handle.write(done.stdout)
    point = {"corner": corner["name"], "vdd": corner["vdd"], "range": bench, "load": load, "folder": path,
             "command": " ".join(words), "seconds": time.monotonic() - start, "faults": []}

    # Run folder and figures
    runs = os.path.join(path, "spec", bench)
    found = sorted(os.listdir(runs)) if os.path.isdir(runs) else []
    figures = {}
    if len(found) != 1:
        point["faults"].append(f"expected one run folder under {runs}, found {len(found)}")
    else:
        point["run"] = os.path.join(runs, found[0])
        for log in ("run.log", "post.log"):
            if os.path.exists(os.path.join(point["run"], log)):
                figures |= read_values(os.path.join(point["run"], log))
            else:
                point["faults"].append(f"{point['run']}/{log} is missing")

    # Verdict of signoff sim
    # Exit 1 also means that a row missed, and rows such as the efficiency miss at light load.
    summaries = [line.split(": ", 1)[1] for line in done.stdout.splitlines()
                 if re.match(rf"{bench} {corner['name']} ", line) and ": " in line]
    if done.returncode not in (0, 1):
        point["faults"].append(f"signoff sim exited with {done.returncode}")
    if len(summaries) != 1:
        point["faults"].append(f"signoff sim printed {len(summaries)} summary lines for the run, not one")
    elif not SUMMARY.fullmatch(summaries[0]) or "=none" in summaries[0]:
        point["faults"].append(summaries[0])
    if done.returncode == 1 and not any(re.match(r"row \S+, missed", line) for line in done.stdout.splitlines()):
        point["faults"].append("signoff sim exited with 1 and named no missed row")

    for figure in FIGURES:
        if figures.get(figure) is None:
            point["faults"].append(f"no number for {figure}")
        else:
            point[figure] = float(figures[figure])
    if "run" in point and not point["faults"]:
        try:
            steady_checks(point, point["run"])
        except LedrailError as error:
            point["faults"].append(str(error))
    return point


def state_words(state):
    words = f"commit {state['commit']}"
    if 0 < state["changed"] <= 6:
        return words + f", with uncommitted changes in {', '.join(state['paths'])}"
    if state["changed"]:
        return words + f", with uncommitted changes in {state['changed']} paths"
    return words + ", with a clean working tree"


def write_doc(points, before, after, wall):
    moved = before["digest"] != after["digest"] or before["commit"] != after["commit"]
    lines = ["..", f"   Generated by scripts/load_sweep.py (make load) at {state_words(before)}.", "   Do not edit by hand."]
    if moved:
        lines.append("   The working tree changed while the runs were going.")
    lines += [
        "",
        "Output against load",
        "===================",
        "",
        "The output level, ripple, efficiency and supply power are given here against the load current,",
        "in both ranges and at the three sign-off corners, each at its own supply. Every point is one",
        "``signoff sim`` of the ``hi`` or ``lo`` bench of ``signoff/ledrail.toml``, with ``--at vdd`` set to",
        "the corner's supply and ``--at iload`` to the load in uA. signoff writes its ``.param`` lines after",
        "those of the deck, so the load replaces the deck's own. The configuration gives the core's",
        "layout, so the core is simulated as extracted and the other blocks as schematics. The load",
        "current that each run drew is read back from its raw file, and a point whose current differs",
        f"from the one asked for by more than {LOAD_UA:g} uA counts as failed.",
        "",
        "The figures are those of the benches' post step, taken over the steady window of 0.6 to 1.0 us.",
        "Each run starts from the initial state of ``benches/steady.ic``, near the steady state at full",
        "load. The column ``Drift`` is the mean of OUT over 0.8 to 1.0 us less its mean over 0.6 to",
        f"0.8 us, and a point whose drift exceeds {SETTLED_MV:g} mV counts as failed, since its output would",
        "not have settled in the window. At no load the output power, and so the efficiency, is zero.",
        "",
        f"The sweep ran {len(points)} simulations, at most {WORKERS} at a time, in {wall / 60:.0f} minutes of wall time.",
        "",
    ]
    failed = [point for point in points if point["faults"]]
    if failed:
        lines += [f"{len(failed)} of {len(points)} points failed, and their figures are not given:", ""]
        lines += [f"- ``{point['range']}`` at ``{point['corner']}``, {point['load']} uA: {'; '.join(point['faults'])}"
                  for point in failed]
        lines.append("")

    for bench, title in (("hi", "High range"), ("lo", "Low range")):
        lines += [title, "-" * len(title), ""]
        rows = []
        for point in (point for point in points if point["range"] == bench):
            values = (["failed"] * 5 if point["faults"] else
                      [f"{point['vout_v']:.3f}", f"{point['ripple_mv']:.1f}", f"{point['eff_pct']:.1f}",
                       f"{point['pin_mw']:.3f}", f"{point['drift_mv']:.2f}"])
            rows.append([f"``{point['corner']}``", f"{point['vdd']:g}", str(point["load"]), *values])
        lines += list_table(["Corner", "VDD (V)", "Load (uA)", "Vout (V)", "Ripple (mV)", "Efficiency (%)",
                             "Supply (mW)", "Drift (mV)"], rows)

    lines += ["Runs", "----", "", "Each run folder holds the deck, its log and the post step's output, and",
              "``build/load/RANGE-CORNER-LOAD.log`` holds the output of ``signoff sim``.", ""]
    lines += list_table(["Command", "Wall time (s)"],
                        [[f"``{point['command']}``", f"{point['seconds']:.0f}"] for point in points], widths=[85, 15])
    with open(DOC, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")


def main():
    chosen = corners()
    os.makedirs(OUT, exist_ok=True)
    before = tree_state()
    start = time.monotonic()

    # Runs
    jobs = [(corner, bench, load) for corner in chosen for bench in LOADS for load in LOADS[bench]]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, *job) for job in jobs]
        points = []
        for future in futures:
            point = future.result()
            points.append(point)
            words = "failed: " + "; ".join(point["faults"]) if point["faults"] else \
                ", ".join(f"{figure} = {point[figure]:g}" for figure in FIGURES)
            print(f"{point['range']} {point['corner']} {point['load']} uA: {words} ({point['seconds']:.0f} s)", flush=True)

    # Report
    after = tree_state()
    with open(f"{OUT}/points.json", "w") as handle:
        json.dump([{key: point.get(key) for key in ("corner", "range", "load", *FIGURES, "drift_mv", "folder", "faults")}
                   for point in points], handle, indent=1)
    write_doc(points, before, after, time.monotonic() - start)
    print(f"wrote {DOC} and {OUT}/points.json in {(time.monotonic() - start) / 60:.1f} minutes")
    failed = [point for point in points if point["faults"]]
    for point in failed:
        print(f"error: {point['range']} at {point['corner']}, {point['load']} uA failed; see {point['folder']}.log",
              file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        sys.exit(f"load_sweep: {error}")
