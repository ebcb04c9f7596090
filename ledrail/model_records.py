import json
import os

import numpy as np

from ledrail import LedrailError, model
from ledrail.blockrun import BENCHES, environment, simulate

# LOAD STEPS (s, uA): 20 uA up to 100 uA and back, in each range
STEP_UP = 0.5e-6
STEP_DOWN = 2.5e-6
STEP_STOP = 4.5e-6
STEP_BAND = 2e-3            # settled once within this of the final value (V)

RIPPLE_HARMONICS = 8
BLEED_STOP = 3e-3
DISCHARGE_FIT = (2e-6, 1e-3)   # switch currents fitted between these bounds (A)


# DISCHARGE BLOCK RUN

def fit_discharge(env):
    """beta and |Vt| of both discharge switches from a slow ramp of both differences."""
    wave = simulate(env, "discharge", "ledrail model: discharge block with EN low",
                    {"iload": 0}, os.path.join(BENCHES, "model", "discharge.sp"), "block.raw")
    inside = wave.time > 0.15e-6
    out_v2 = (wave.vector("out") - wave.vector("v2"))[inside]
    v2_vdd = (wave.vector("v2") - wave.vector("vdd"))[inside]
    # The OUT source feeds the OUT switch alone, and the V2 source takes that current back
    out_switch = -wave.vector("i(vout)")[inside]
    v2_switch = -wave.vector("i(vv2)")[inside] + out_switch
    fits = []
    for difference, current in ((out_v2, out_switch), (v2_vdd, v2_switch)):
        kept = (current > DISCHARGE_FIT[0]) & (current < DISCHARGE_FIT[1])
        if np.count_nonzero(kept) < 10:
            raise LedrailError(f"{wave.path}: too few points between {DISCHARGE_FIT[0] * 1e6:g} uA and "
                               f"{DISCHARGE_FIT[1] * 1e3:g} mA to fit a discharge switch")
        fits.append(model.fit_switch(difference[kept], current[kept]))
    (beta_out, vt_out), (beta_v2, vt_v2) = fits
    return model.Discharge(beta_out=beta_out, beta_v2=beta_v2, threshold=0.5 * (vt_out + vt_v2)), (vt_out, vt_v2)


# RECORDS

def step_record(pump, slices):
    low, high = 20e-6, 100e-6
    time, v2, out = model.load_step(pump, [(0, low), (STEP_UP, high), (STEP_DOWN, low)], STEP_STOP, slices)
    _, out_low = model.rails(pump, low, slices)
    _, out_high = model.rails(pump, high, slices)
    return time, out, {
        "out_20ua_v": out_low,
        "out_100ua_v": out_high,
        "droop_mv": 1e3 * (out_low - out_high),
        "up_settle_ns": model.settling_ns(time, out, STEP_UP, STEP_DOWN, out_high, STEP_BAND),
        "down_settle_ns": model.settling_ns(time, out, STEP_DOWN, STEP_STOP, out_low, STEP_BAND),
    }


def report(pump, tau, folder):
    env = environment()
    records = {}
    figures = {}

    for name, slices in (("hi", 2), ("lo", 1)):
        time, out, summary = step_record(pump, slices)
        records[f"step_{name}"] = {"time_us": (1e6 * time[::20]).tolist(), "out_v": out[::20].tolist()}
        figures.update({f"step_{name}_{key}": value for key, value in summary.items()})

    harmonics = model.ripple_harmonics(100e-6, tau, RIPPLE_HARMONICS)
    records["ripple_harmonics_mv"] = (1e3 * harmonics).tolist()
    for order, amplitude in enumerate(harmonics, start=1):
        figures[f"ripple_{100 * order}mhz_mv"] = 1e3 * amplitude

    discharge, thresholds = fit_discharge(env)
    v2_start, out_start = model.rails(pump, 0.0)
    time, v2, out = model.bleed_down(pump, discharge, out_start, v2_start, BLEED_STOP)
    figures["discharge_beta_out_ua_v2"] = 1e6 * discharge.beta_out
    figures["discharge_beta_v2_ua_v2"] = 1e6 * discharge.beta_v2
    figures["discharge_vt_out_v"], figures["discharge_vt_v2_v"] = thresholds
    for name, rail in (("out", out), ("v2", v2)):
        settled = model.rest_time(time, rail, pump.vdd)
        if settled is None:
            print(f"bleed-down: {name.upper()} is not within 10 mV of VDD after {BLEED_STOP * 1e3:g} ms")
            figures[f"bleed_{name}_left_mv"] = 1e3 * float(rail[-1] - pump.vdd)
        else:
            figures[f"bleed_{name}_rest_us"] = 1e6 * settled
    keep = np.unique(np.geomspace(1, time.size, 400).astype(int) - 1)
    records["bleed"] = {"time_us": (1e6 * time[keep]).tolist(), "out_v": out[keep].tolist(), "v2_v": v2[keep].tolist()}

    print("model records (all from the model, fitted at this corner):")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    with open(os.path.join(folder, "records.json"), "w") as handle:
        json.dump({"figures": figures, "records": records}, handle)
