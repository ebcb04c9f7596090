#!/usr/bin/env python3
import concurrent.futures
import csv
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

CONFIG = "benches/crossings.toml"
OUT = "build/crossings"
DOC = "doc/crossings.rst"
BENCHES = ["phasegen", "startup", "hi"]
WORKERS = 8

# Lines 'name = number' as signoff reads them from a deck's log and a post's output
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SECTIONS = {"res": re.compile(r"\b(?:rhigh|rppd|rsil)\b"), "cap": re.compile(r"\b(?:cap_cmim|cap_rfcmim)\b"),
            "hbt": re.compile(r"\bnpn13g2\w*")}
SUMMARY = re.compile(r"\w+=[^,\s]+(?:, \w+=[^,\s]+)*(?: and \d+ more)?")

MAIN = {
    "phasegen": ["shortest_running_ns", "overlap_running_ps", "misses_running", "glitches",
                 "shortest_ns", "overlap_ps", "misses", "stop_ps", "slice_skew_ps"],
    "startup": ["rise_us", "final_v"],
    "hi": ["vout_v", "ripple_mv", "eff_pct", "pin_mw", "qrev_fc_per_edge"],
}

# Limits of the sign-off rows that hold at every corner, by bench and figure. Rows narrowed to
# named corners (typical-only figures such as efficiency) carry no limit at a crossing.
ROW_FILES = ("signoff/ledrail.limits.toml", "signoff/ledrail.toml")


def row_limits():
    limits = {}
    for path in ROW_FILES:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
        for row in rows:
            if row.get("stretch") or "corners" in row:
                continue
            key = tuple(row["figure"].split(".", 1))
            least, most = limits.get(key, (None, None))
            if "min" in row:
                least = row["min"] if least is None else max(least, row["min"])
            if "max" in row:
                most = row["max"] if most is None else min(most, row["max"])
            limits[key] = (least, most)
    return limits


LIMITS = row_limits()

MAIN_LIMITED = [(bench, figure) for bench, names in MAIN.items() for figure in names
                if (bench, figure) in LIMITS]

TITLES = {
    "phasegen": "Phase generator",
    "startup": "Start-up from zero",
    "hi": "High range at 100 uA",
}


class SweepError(Exception):
    pass


def crossing_corners():
    with open(CONFIG, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise SweepError(f"{CONFIG} adds no [[corner]] entries")
    return corners


def signoff_points(crossing):
    """The sign-off corner with the devices, passives and temperature of this crossing, and the rows that it runs at its supply."""
    corners, rows = [], []
    for path in ("signoff/ledrail.limits.toml", "signoff/ledrail.toml"):
        with open(path, "rb") as handle:
            entries = tomllib.load(handle)
        corners += entries.get("corner", [])
        rows += entries.get("spec", [])
    parts = ("process", "temp", "res", "cap", "hbt")
    for corner in corners:
        if all(corner.get(part, "typ") == crossing.get(part, "typ") for part in parts):
            held = []
            for row in rows:
                supplies = row.get("at", {}).get("vdd", corner["vdd"])
                supplies = supplies if isinstance(supplies, list) else [supplies]
                if corner["name"] in row.get("corners", [corner["name"]]) and crossing["vdd"] in supplies and not row.get("samples"):
                    held.append(row)
            return corner["name"], held
    return None, []


def git(*words):
    done = subprocess.run(["git", "--no-optional-locks", *words], capture_output=True, text=True)
    if done.returncode:
        raise SweepError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout


def tree_state():
    status = git("status", "--porcelain")
    digest = hashlib.sha256((status + git("diff", "HEAD")).encode()).hexdigest()
    paths = [line[3:] for line in status.splitlines()]
    return {"commit": git("rev-parse", "--short", "HEAD").strip(), "changed": len(paths), "paths": paths, "digest": digest}


def command(bench, corner):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner["name"], "--samples", "0",
            "--at", f"vdd={corner['vdd']}", "-j", "1", "--out", f"{OUT}/{bench}-{corner['name']}"]


def read_values(path):
    values = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = VALUE.match(line)
            if not match or match[3].strip() == "bytes.":
                continue
            number = match[2] if NUMBER.fullmatch(match[2]) else None
            values[match[1].lower()] = number
    return values


def read_point(folder, bench, required):
    """The one run folder that signoff sim wrote for bench under folder, the figures of its run and
    post logs, and what is wrong: not exactly one folder, or a log of required missing."""
    points = os.path.join(folder, "spec", bench)
    found = sorted(os.listdir(points)) if os.path.isdir(points) else []
    if len(found) != 1:
        return None, {}, [f"expected one run folder under {points}, found {len(found)}"]
    point, figures, faults = os.path.join(points, found[0]), {}, []
    for log in ("run.log", "post.log"):
        path = os.path.join(point, log)
        if os.path.exists(path):
            figures |= read_values(path)
        elif log in required:
            faults.append(f"{path} is missing")
    return point, figures, faults


def verdict_faults(done, summary_start, earlier):
    """Why a finished signoff sim run failed, beyond rows that it missed.

    Exit 1 also means a row missed, so a run counts as failed only by its own summary line.
    """
    faults = []
    summaries = [line.split(": ", 1)[1] for line in done.stdout.splitlines()
                 if re.match(summary_start, line) and ": " in line]
    if done.returncode not in (0, 1):
        faults.append(f"signoff sim exited with {done.returncode}")
    if len(summaries) != 1:
        faults.append(f"signoff sim printed {len(summaries)} summary lines for the run, not one")
    elif not SUMMARY.fullmatch(summaries[0]) or "=none" in summaries[0]:
        faults.append(summaries[0])
    missed_rows = [line for line in done.stdout.splitlines() if re.match(r"row \S+, missed", line)]
    if done.returncode == 1 and not missed_rows and not earlier and not faults:
        faults.append("signoff sim exited with 1 and named no missed row")
    return faults


def simulate(bench, corner):
    words = command(bench, corner)
    name = f"{bench}-{corner['name']}"
    shutil.rmtree(f"{OUT}/{name}", ignore_errors=True)
    start = time.monotonic()
    done = subprocess.run(words, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - start
    with open(f"{OUT}/{name}.log", "w") as handle:
        handle.write(done.stdout)
    run = {"bench": bench, "corner": corner["name"], "command": " ".join(words), "folder": f"{OUT}/{name}",
           "seconds": seconds, "figures": {}, "faults": []}

    point, run["figures"], faults = read_point(run["folder"], bench, ("run.log",))
    run["faults"] += faults
    if point:
        run["point"] = point

    run["faults"] += verdict_faults(done, rf"{bench} {corner['name']}[ :]", run["faults"])

    # Figures
    if not run["figures"]:
        run["faults"].append("no line 'name = number' in the run's logs")
    absent = [figure for figure in MAIN[bench] if run["figures"].get(figure) is None]
    if absent and run["figures"]:
        run["faults"].append("no number for " + ", ".join(absent))
    return run


def uses_section(run, section):
    for name in ("cells.spice", "run.sp"):
        path = os.path.join(run.get("point", ""), name)
        if os.path.exists(path):
            with open(path, errors="replace") as handle:
                if SECTIONS[section].search(handle.read().lower()):
                    return True
    return False


def netlist_words(run):
    """How the run's cells were netlisted, from the headers that signoff writes into cells.spice."""
    path = os.path.join(run.get("point", ""), "cells.spice")
    if not os.path.exists(path):
        return None
    extracted, schematics = [], []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.fullmatch(r"\* (\w+)(, extracted by (\w+))?\s*", line)
            if match and match[1] != "The":
                (extracted if match[2] else schematics).append((match[1], match[3]))
    words = [f"``{name}`` as extracted by {tool}" for name, tool in extracted]
    if schematics:
        words.append("the schematics of " + ", ".join(f"``{name}``" for name, _ in schematics))
    return " and ".join(words)


def twins(runs):
    """Pairs of runs of one bench whose figures all agree, the CPU time aside."""
    same = []
    for index, run in enumerate(runs):
        for other in runs[index + 1:]:
            if run["faults"] or other["faults"]:
                continue
            mine = {key: value for key, value in run["figures"].items() if key != "cpu_s"}
            theirs = {key: value for key, value in other["figures"].items() if key != "cpu_s"}
            if mine == theirs:
                same.append((run, other))
    return same


def judge(bench, figure, text):
    least, most = LIMITS.get((bench, figure), (None, None))
    if least is None and most is None or text is None:
        return None
    value = float(text)
    if math.isnan(value):
        return "missed"
    return "missed" if (least is not None and value < least) or (most is not None and value > most) else "met"


def limit_words(bench, figure):
    least, most = LIMITS.get((bench, figure), (None, None))
    if least is not None:
        return f"at least {least:g}"
    if most is not None:
        return f"at most {most:g}"
    return ""


def cell(run, figure):
    if run["faults"]:
        return "no figure, run failed"
    text = run["figures"].get(figure)
    if text is None:
        return "not printed"
    verdict = judge(run["bench"], figure, text)
    return f"{text} ({verdict})" if verdict else text


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header, *rows]:
        for index, item in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(item) or ".."))
    return lines + [""]


def write_doc(corners, runs, before, after, wall):
    state = f"commit {before['commit']}"
    if 0 < before["changed"] <= 6:
        state += ", with uncommitted changes in " + ", ".join(f"``{path}``" for path in before["paths"])
    elif before["changed"]:
        state += f", with uncommitted changes in {before['changed']} paths of the working tree"
    else:
        state += ", with a clean working tree"
    moved = before["digest"] != after["digest"] or before["commit"] != after["commit"]
    failed = [run for run in runs if run["faults"]]
    by_name = {corner["name"]: corner for corner in corners}

    lines = [
        "..",
        "   Generated by scripts/crossings.py from the runs of `make crossings`. Do not edit by hand.",
        "",
        "Crossing corners",
        "================",
        "",
        "The sign-off corners pair a low supply with the cold and a high supply with the heat. The",
        "specification allows any supply from 1.08 to 1.32 V at any temperature from -40 to 125 C, so",
        "we also run the phase generator, the start-up and the high-range pump at the crossings of",
        "those ranges, and with the resistor and capacitor corners split apart at typical devices.",
        "These corners live in ``benches/crossings.toml``, which includes ``signoff/ledrail.toml`` and",
        "adds them. It stays out of ``signoff/`` so that CI does not run every row at them.",
        "",
        "This file is generated by ``scripts/crossings.py`` from the runs of ``make crossings``, at",
        f"{state}.",
    ]
    if moved:
        lines += ["The working tree changed while the runs were going, so a run may have read a later",
                  "version of a file than this commit and its listed changes."]
    lines += [
        "",
        "How it is run",
        "-------------",
        "",
        f"- Each bench runs once at each crossing corner, {len(runs)} runs in all, at most {WORKERS} at a time.",
        "- Each run is one ``signoff sim`` with ``--samples 0`` and ``-j 1``, so one ngspice on one thread.",
        "- ``--at vdd`` holds every row of the bench at the corner's own supply, so the high-range bench",
        "  runs once a corner and not again at the 1.08 V of the ``vout_hi`` row.",
        "- Figures are the lines ``name = number`` of the deck's log and of the post step, read from",
        "  the run folder. A figure that is not printed is reported as missing, never as zero.",
        f"- The whole sweep took {wall / 60:.0f} minutes of wall time.",
        "",
        "The limits marked in the tables are those of the sign-off rows that the figures feed and that",
        "hold at every corner, read from the sign-off configuration:",
        "",
        *[f"- ``{bench}.{figure}`` {limit_words(bench, figure)}" for bench, figure in MAIN_LIMITED],
        "",
        "The other figures carry no limit here.",
        "",
        "Corners",
        "-------",
        "",
    ]
    lines += list_table(["Corner", "Devices", "VDD (V)", "Temperature (C)", "res", "cap", "hbt"],
                        [[f"``{corner['name']}``", corner.get("process", "tt"), f"{corner['vdd']:g}", f"{corner['temp']:g}",
                          corner.get("res", "typ"), corner.get("cap", "typ"), corner.get("hbt", "typ")] for corner in corners])

    for corner in corners:
        twin, held = signoff_points(corner)
        if twin and held:
            benches = sorted({row["figure"].split(".")[0] for row in held})
            names = [f"``{row['name']}``" for row in held]
            rows = " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)
            lines += [f"``{corner['name']}`` has the devices, passives and temperature of the sign-off corner ``{twin}``,",
                      f"and the sign-off run already reaches it at {corner['vdd']:g} V with the rows {rows}.",
                      f"Of the benches here, only {', '.join(f'``{bench}``' for bench in benches if bench in BENCHES) or 'none'}"
                      " is run there by the sign-off.", ""]
        elif twin:
            lines += [f"``{corner['name']}`` has the devices, passives and temperature of the sign-off corner ``{twin}``,",
                      f"which the sign-off runs at no row at {corner['vdd']:g} V.", ""]

    # Summary of misses
    misses = [(run, figure) for run in runs if not run["faults"] for figure in MAIN[run["bench"]]
              if judge(run["bench"], figure, run["figures"].get(figure)) == "missed"]
    lines += ["Results", "-------", ""]
    if failed:
        lines += [f"{len(failed)} of {len(runs)} runs failed and gave no figures:", ""]
        lines += [f"- ``{run['bench']}`` at ``{run['corner']}``: {'; '.join(run['faults'])}" for run in failed]
        lines.append("")
    if misses:
        lines += ["These figures miss their limit:", ""]
        lines += [f"- ``{run['bench']}.{figure}`` at ``{run['corner']}`` is {run['figures'][figure]}, "
                  f"{limit_words(run['bench'], figure)}" for run, figure in misses]
        lines.append("")
    if not failed and not misses:
        lines += ["Every run gave its figures, and every figure with a limit meets it.", ""]
    floor = LIMITS[("hi", "vout_v")][0]
    low = [run for run in runs if run["bench"] == "startup" and not run["faults"] and float(run["figures"]["final_v"]) < floor]
    if low:
        lines += ["No row judges ``startup.final_v``, the output averaged over 3.6 to 4.0 us under 100 uA.",
                  f"It is below the {floor:g} V of the output rows at these corners:", ""]
        steady = {run["corner"]: run["figures"]["vout_v"] for run in runs if run["bench"] == "hi" and not run["faults"]}
        lines += [f"- ``{run['corner']}``: {run['figures']['final_v']} V" + (
                  f", where the ``hi`` run, started near its steady state, gives {steady[run['corner']]} V"
                  if run["corner"] in steady else "") for run in low]
        lines.append("")

    for bench in BENCHES:
        chosen = [run for run in runs if run["bench"] == bench]
        title = TITLES[bench]
        lines += [title, "-" * len(title), ""]
        lines += list_table(["Corner", *(f"``{figure}``" for figure in MAIN[bench]), "Run folder"],
                            [[f"``{run['corner']}``", *(cell(run, figure) for figure in MAIN[bench]), f"``{run['folder']}``"]
                             for run in chosen])
        used = {netlist_words(run) for run in chosen if not run["faults"]} - {None}
        if len(used) == 1:
            lines += [f"These runs simulate {used.pop()}.", ""]
        elif used:
            lines += ["The runs of this bench did not all simulate the same netlist.", ""]
        for run, other in twins(chosen):
            words = f"The runs at ``{run['corner']}`` and ``{other['corner']}`` printed the same figures"
            parts = [part for part in ("process", "vdd", "temp", "res", "cap", "hbt")
                     if by_name[run["corner"]].get(part, "typ") != by_name[other["corner"]].get(part, "typ")]
            if parts and set(parts) <= set(SECTIONS) and not any(uses_section(one, part) for one in (run, other) for part in parts):
                words += (f". The two corners differ only in the {' and '.join(parts)} models,"
                          " and neither the deck nor its cells use a device from them")
            lines += [words + ".", ""]
        names = sorted({figure for run in chosen for figure in run["figures"]})
        if names:
            lines += [f"Every figure that the {bench} runs printed:", ""]
            lines += list_table(["Figure", *(f"``{run['corner']}``" for run in chosen)],
                                [[f"``{figure}``", *(cell(run, figure) for run in chosen)] for figure in names])

    lines += ["Runs", "----", "",
              "Each run folder holds the deck, its log, the post step's output and the output of",
              "``signoff sim`` (``build/crossings/BENCH-CORNER.log``).", ""]
    lines += list_table(["Command", "Wall time (s)", "Outcome"],
                        [[f"``{run['command']}``", f"{run['seconds']:.0f}", "failed" if run["faults"] else "figures read"]
                         for run in runs], widths=[70, 12, 18])
    with open(DOC, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")


def write_csv(runs):
    with open(f"{OUT}/figures.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["bench", "corner", "figure", "value", "limit", "status", "folder"])
        for run in runs:
            for figure, text in sorted(run["figures"].items()):
                table.writerow([run["bench"], run["corner"], figure, "" if text is None else text,
                                limit_words(run["bench"], figure), judge(run["bench"], figure, text) or "", run["folder"]])


def main():
    corners = crossing_corners()
    check = subprocess.run(["signoff", "validate", CONFIG], capture_output=True, text=True)
    if check.returncode:
        raise SweepError(f"signoff validate {CONFIG} failed: {(check.stdout + check.stderr).strip()}")
    os.makedirs(OUT, exist_ok=True)
    before = tree_state()
    start = time.monotonic()

    # Runs
    jobs = [(bench, corner) for bench in BENCHES for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, bench, corner) for bench, corner in jobs]
        runs = []
        for (bench, corner), future in zip(jobs, futures):
            try:
                run = future.result()
            except OSError as error:
                run = {"bench": bench, "corner": corner["name"], "command": " ".join(command(bench, corner)),
                       "folder": f"{OUT}/{bench}-{corner['name']}", "seconds": 0, "figures": {}, "faults": [str(error)]}
            runs.append(run)
            words = "failed: " + "; ".join(run["faults"]) if run["faults"] else f"{len(run['figures'])} figures"
            print(f"{run['bench']} at {run['corner']}: {words} ({run['seconds']:.0f} s)", flush=True)

    # Report
    after = tree_state()
    write_csv(runs)
    write_doc(corners, runs, before, after, time.monotonic() - start)
    for run in runs:
        for figure in MAIN[run["bench"]]:
            verdict = judge(run["bench"], figure, run["figures"].get(figure))
            if verdict and not run["faults"]:
                print(f"{run['bench']}.{figure} at {run['corner']} = {run['figures'][figure]} ({verdict})")
    print(f"wrote {DOC} and {OUT}/figures.csv")
    failed = [run for run in runs if run["faults"]]
    if failed:
        for run in failed:
            print(f"error: {run['bench']} at {run['corner']} failed: {'; '.join(run['faults'])}; see {run['folder']}.log",
                  file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        sys.exit(f"crossings: {error}")
