import argparse
import glob
import os
import re
import sys

import numpy as np

from ledrail import LedrailError, model, model_records, power, ripple
from ledrail.blockrun import BENCHES, environment, simulate
from ledrail.post import cpu_seconds, steady_window

# Loads of the block runs (uA), either side of the 100 uA that the row is judged at
DOUBLER_LOADS = (50, 150)
CORE_LOADS = (50, 150)
ROW_LOAD = 100

BLOCK_WINDOW = (0.4e-6, 0.8e-6)
PERIOD = 20e-9

# A block run whose two halves of the window differ by more than this has not settled (V)
SETTLED_V = 2e-3

WIRES = {"vddl": 1.0, "vddd": 0.2, "vddc": 0.5}


# RUNS

def core_source(netlist):
    """'extracted' or 'schematic', from whether the core that signoff hands over instantiates
    the tripler cell or holds the extracted devices."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise LedrailError(f"cannot read {netlist}: {error.strerror}") from None
    body = re.search(r"^\.subckt\s+core\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise LedrailError(f"{netlist} holds no core")
    return "schematic" if re.search(r"\btripler\s*$", body.group(1), re.M | re.I) else "extracted"


def settled_average(wave, name, values, window=BLOCK_WINDOW):
    moved = power.drift(wave.time, values, *window)
    if abs(moved) > SETTLED_V:
        raise LedrailError(f"{wave.path}: {name} moves {1e3 * moved:+.1f} mV across the window, not settled")
    return power.average(wave.time, values, *window)


def branch(wave, node):
    return power.average(wave.time, (wave.vector("vdd") - wave.vector(node)) / WIRES[node], *BLOCK_WINDOW)


# BLOCK READINGS
# Doubler: (load, V2, switch and driver current, logic current)
# Core: (load, OUT - V2, driver current, V2 current, logic current, ripple)

def doubler_reading(wave, load):
    v2 = settled_average(wave, "V2", wave.vector("v2"))
    return (load, v2, branch(wave, "vddd") + branch(wave, "vddc"), branch(wave, "vddl"))


def core_reading(wave, load, v2):
    out = settled_average(wave, "OUT", wave.vector("out"))
    refill = -power.average(wave.time, wave.vector("i(vv2)"), *BLOCK_WINDOW)
    swing = ripple.peak_to_peak(wave.time, wave.vector("out"), PERIOD, *BLOCK_WINDOW)
    return (load, out - v2, branch(wave, "vddd"), refill, branch(wave, "vddl"), swing)


def run_blocks(env, vdd):
    doubler = []
    for load in DOUBLER_LOADS:
        wave = simulate(env, f"doubler_{load}ua", f"ledrail model: doubler stage at {load} uA",
                        {"iload": load, "v2": 1.9 * vdd}, os.path.join(BENCHES, "model", "doubler_stage.sp"),
                        "block.raw")
        doubler.append(doubler_reading(wave, 1e-6 * load))

    # The core runs on the V2 that the doubler gives at the row's load, because its NMOS
    # threshold moves with V2
    intercept, slope = model.fit_line([run[0] for run in doubler], [run[1] for run in doubler])
    v2 = intercept + slope * 1e-6 * ROW_LOAD
    core = []
    for load in CORE_LOADS:
        wave = simulate(env, f"core_{load}ua", f"ledrail model: tripler stage at {load} uA",
                        {"iload": load, "v2": v2}, os.path.join(BENCHES, "model", "core_stage.sp"), "block.raw")
        core.append(core_reading(wave, 1e-6 * load, v2))
    return doubler, core


def run_pump(env, load):
    wave = simulate(env, "pump", f"ledrail model: whole pump at {load} uA, high range",
                    {"iload": load, "range": 1}, os.path.join(BENCHES, "steady.sp"), "steady.raw")
    out = wave.vector("out")
    window = steady_window(wave.time)
    return (power.average(wave.time, out, *window),
            ripple.peak_to_peak(wave.time, out, PERIOD, *window))


# REPORT

def parameters(pump, tau):
    return {
        "g2": pump.doubler.gain,
        "r2_ohm": pump.doubler.resistance,
        "loss2": pump.doubler.loss,
        "g3": pump.tripler.gain,
        "r3_ohm": pump.tripler.resistance,
        "loss3": pump.tripler.loss,
        "refill_ua": 1e6 * pump.refill,
        "logic_ua": 1e6 * pump.logic,
        "tau_ns": 1e9 * tau,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the pump model from block runs and hold it to the whole pump")
    parser.add_argument("--records", action="store_true", help="also print the long records")
    args = parser.parse_args(argv)
    try:
        env = environment()
        vdd = float(env["SIGNOFF_VDD"])
        source = core_source(env["SIGNOFF_NETLIST"])
        doubler, core = run_blocks(env, vdd)
        pump = model.fit_pump(vdd, doubler, [run[:5] for run in core])
        tau = model.fit_tau(core[0][0], core[0][5])
        _, out_model = model.rails(pump, 1e-6 * ROW_LOAD)
        out_pump, ripple_pump = run_pump(env, ROW_LOAD)
        error = model.error_pct(out_model, out_pump)
    except LedrailError as error:
        print(f"ledrail.model: {error}", file=sys.stderr)
        return 1

    print(f"blocks and whole pump: {source} core, other blocks schematic; fit from the block runs")
    figures = parameters(pump, tau)
    figures.update({
        "vout_model_v": out_model,
        f"vout_{source}_v": out_pump,
        "ripple_model_mv": 1e3 * float(np.ptp(model.ripple_wave(1e-6 * ROW_LOAD, tau)[1])),
        f"ripple_{source}_mv": 1e3 * ripple_pump,
        "eff_model_pct": model.efficiency_pct(pump, 1e-6 * ROW_LOAD),
        "error_pct": error,
    })
    model.write_fit(os.path.join(env["SIGNOFF_DIR"], "model.json"), pump, tau,
                    {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "source": source,
                     "figures": figures})
    if args.records:
        try:
            model_records.report(pump, tau, env["SIGNOFF_DIR"])
        except LedrailError as error:
            print(f"ledrail.model: records: {error}", file=sys.stderr)
            return 1
    logs = glob.glob(os.path.join(env["SIGNOFF_DIR"], "*", "run.log"))
    try:
        figures["cpu_s"] = sum(cpu_seconds(log) for log in logs)
    except LedrailError as error:
        print(f"ledrail.model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
