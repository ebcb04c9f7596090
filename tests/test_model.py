import math
import os
import tomllib

import numpy as np
import pytest

from generated import FOLDER
from ledrail import LedrailError, model, rawfile
from ledrail.model_runs import core_source, doubler_reading

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

with open(os.path.join(CASES, "model_cases.toml"), "rb") as handle:
    KNOWN = tomllib.load(handle)


def pump_of(case):
    return model.Pump(vdd=case["vdd"],
                      doubler=model.Stage(case["g2"], case["r2"], case["loss2"]),
                      tripler=model.Stage(case["g3"], case["r3"], case["loss3"]),
                      refill=case["refill"], logic=case["logic"])


# STEADY STATE

def test_ideal_pump_triples_its_supply():
    case = KNOWN["ideal"]
    pump = pump_of(case)
    v2, out = model.rails(pump, case["load"])
    assert v2 == pytest.approx(case["v2"], abs=1e-12)
    assert out == pytest.approx(case["out"], abs=1e-12)
    assert model.supply_current(pump, case["load"]) == pytest.approx(case["supply"], rel=1e-12)
    assert model.efficiency_pct(pump, case["load"]) == pytest.approx(case["efficiency"], rel=1e-12)


def test_lossy_pump_both_ranges():
    case = KNOWN["lossy"]
    pump = pump_of(case)
    v2, out = model.rails(pump, case["load"])
    assert v2 == pytest.approx(case["v2"], abs=1e-9)
    assert out == pytest.approx(case["out"], abs=1e-9)
    assert model.supply_current(pump, case["load"]) == pytest.approx(case["supply"], rel=1e-9)

    one = KNOWN["lossy_one_slice"]
    v2, out = model.rails(pump, one["load"], slices=1)
    assert v2 == pytest.approx(one["v2"], abs=1e-9)
    assert out == pytest.approx(one["out"], abs=1e-9)


def test_slice_count_is_one_or_two():
    with pytest.raises(LedrailError, match="one or two slices"):
        model.rails(pump_of(KNOWN["lossy"]), 20e-6, slices=3)


# FIT

def test_fit_recovers_known_parameters():
    case = KNOWN["lossy"]
    fit = model.fit_pump(case["vdd"], KNOWN["fit"]["doubler"], KNOWN["fit"]["core"])
    assert fit.doubler.gain == pytest.approx(case["g2"], rel=1e-9)
    assert fit.doubler.resistance == pytest.approx(case["r2"], rel=1e-6)
    assert fit.doubler.loss == pytest.approx(case["loss2"], rel=1e-6)
    assert fit.tripler.gain == pytest.approx(case["g3"], rel=1e-9)
    assert fit.tripler.resistance == pytest.approx(case["r3"], rel=1e-6)
    assert fit.tripler.loss == pytest.approx(case["loss3"], rel=1e-6)
    assert fit.refill == pytest.approx(case["refill"], rel=1e-6)
    assert fit.logic == pytest.approx(case["logic"], rel=1e-9)
    assert model.rails(fit, case["load"])[1] == pytest.approx(case["out"], abs=1e-9)


def test_fit_does_not_depend_on_run_order():
    case = KNOWN["lossy"]
    forward = model.fit_pump(case["vdd"], KNOWN["fit"]["doubler"], KNOWN["fit"]["core"])
    backward = model.fit_pump(case["vdd"], KNOWN["fit"]["doubler"][::-1], KNOWN["fit"]["core"][::-1])
    for stage in ("doubler", "tripler"):
        for name in ("gain", "resistance", "loss"):
            assert getattr(getattr(backward, stage), name) == pytest.approx(getattr(getattr(forward, stage), name), rel=1e-9)
    assert backward.refill == pytest.approx(forward.refill, rel=1e-9)


def test_fit_refuses_one_load_and_a_rising_output():
    case = KNOWN["lossy"]
    doubler = KNOWN["fit"]["doubler"]
    with pytest.raises(LedrailError, match="two different loads"):
        model.fit_pump(case["vdd"], [doubler[0], doubler[0]], KNOWN["fit"]["core"])
    # the loads of the two runs swapped against their voltages
    swapped = [[doubler[1][0]] + doubler[0][1:], [doubler[0][0]] + doubler[1][1:]]
    with pytest.raises(LedrailError, match="rises with load"):
        model.fit_pump(case["vdd"], swapped, KNOWN["fit"]["core"])


def test_fit_refuses_a_value_that_is_not_a_number():
    doubler = [list(run) for run in KNOWN["fit"]["doubler"]]
    doubler[1][1] = math.nan
    with pytest.raises(LedrailError, match="not a number"):
        model.fit_pump(1.08, doubler, KNOWN["fit"]["core"])


def test_error_against_the_transistors():
    assert model.error_pct(3.09, 3.0) == pytest.approx(3.0)
    assert model.error_pct(2.91, 3.0) == pytest.approx(3.0)
    with pytest.raises(LedrailError):
        model.error_pct(3.0, 0.0)


# LOAD STEP

def test_load_step_starts_and_ends_in_steady_state():
    pump = pump_of(KNOWN["lossy"])
    time, v2, out = model.load_step(pump, [(0, 20e-6), (0.2e-6, 100e-6)], 3e-6)
    assert out[0] == pytest.approx(model.rails(pump, 20e-6)[1], abs=1e-12)
    assert out[-1] == pytest.approx(model.rails(pump, 100e-6)[1], abs=1e-6)
    assert v2[-1] == pytest.approx(model.rails(pump, 100e-6)[0], abs=1e-6)
    # nothing moves before the step
    assert np.ptp(out[time < 0.2e-6]) < 1e-12


def test_settling_time_of_a_known_exponential():
    time = np.arange(0, 1e-6, 1e-9)
    out = 3.0 - 0.1 * np.exp(-np.clip(time - 0.1e-6, 0, None) / 50e-9) * (time >= 0.1e-6)
    # within 1 mV of 3 V once 0.1 exp(-t/50 ns) < 1 mV, that is 50 ns x ln 100 = 230 ns after the step
    assert model.settling_ns(time, out, 0.1e-6, 1e-6, 3.0, 1e-3) == pytest.approx(50 * math.log(100), abs=1.5)
    with pytest.raises(LedrailError, match="still outside"):
        model.settling_ns(time, out, 0.1e-6, 0.2e-6, 3.0, 1e-3)


# RIPPLE

def test_ripple_harmonics_of_an_instant_transfer_are_a_sawtooth():
    # charge I/(2f) each edge into 40 pF + 18 pF: a 17.24 mV sawtooth, harmonic n at 17.24/(pi n) mV
    sawtooth = 100e-6 / (2 * model.FREQUENCY) / (model.OUT_C + model.FLYING_C / 2)
    harmonics = model.ripple_harmonics(100e-6, 0.0, 3)
    for order, amplitude in enumerate(harmonics, start=1):
        assert amplitude == pytest.approx(sawtooth / (math.pi * order), rel=1e-9)


def test_switch_time_constant_is_found_again():
    _, wave = model.ripple_wave(100e-6, 1.5e-9)
    assert model.fit_tau(100e-6, float(np.ptp(wave))) == pytest.approx(1.5e-9, rel=1e-4)
    with pytest.raises(LedrailError, match="no switch time constant"):
        model.fit_tau(100e-6, 0.5)


# BLEED-DOWN

def test_switch_fit_recovers_a_square_law():
    differences = np.linspace(0.7, 1.2, 6)
    currents = 0.5 * 2e-3 * (differences - 0.45) ** 2
    beta, threshold = model.fit_switch(differences, currents)
    assert beta == pytest.approx(2e-3, rel=1e-9)
    assert threshold == pytest.approx(0.45, abs=1e-9)


def test_rest_time_and_a_rail_that_never_rests():
    time = np.linspace(0, 1e-3, 1001)
    rail = 1.2 + 0.5 * np.exp(-time / 100e-6)
    # 0.5 exp(-t/100 us) < 10 mV after 100 us x ln 50 = 391 us
    assert model.rest_time(time, rail, 1.2) == pytest.approx(100e-6 * math.log(50), abs=1.5e-6)
    assert model.rest_time(time, rail + 0.02, 1.2) is None


def test_bleed_down_ends_at_rest():
    pump = pump_of(KNOWN["lossy"])
    discharge = model.Discharge(beta_out=1e-3, beta_v2=2e-3, threshold=0.5)
    v2, out = model.rails(pump, 0.0)
    time, v2s, outs = model.bleed_down(pump, discharge, out, v2, 3e-3)
    assert outs[-1] == pytest.approx(pump.vdd, abs=1e-3)
    assert np.all(np.diff(outs) <= 1e-12)
    assert np.all(outs >= v2s - 1e-9)


def test_bleed_down_returns_out_through_the_divider():
    # OUT level with V2 and both switches under their threshold: only the divider's upper units
    # carry current at first, (OUT - VDD) / DIVIDER_R out of OUT_C
    pump = pump_of(KNOWN["lossy"])
    discharge = model.Discharge(beta_out=1e-3, beta_v2=2e-3, threshold=0.5)
    start = pump.vdd + 0.3
    time, v2s, outs = model.bleed_down(pump, discharge, start, start, 3e-3)
    rate = (outs[1] - outs[0]) / (time[1] - time[0])
    assert rate == pytest.approx(-0.3 / (model.DIVIDER_R * model.OUT_C), rel=1e-6)
    assert v2s[1] < v2s[0]


# BLOCK RUNS

def case(name):
    return os.path.join(FOLDER, name)


def test_doubler_block_reading():
    load, v2, switches_and_drivers, logic = doubler_reading(rawfile.read(case("doubler_block.raw")), 100e-6)
    assert v2 == pytest.approx(2.1, abs=1e-12)
    assert switches_and_drivers == pytest.approx(300e-6, rel=1e-9)
    assert logic == pytest.approx(15e-6, rel=1e-9)


def test_unsettled_block_run_fails():
    with pytest.raises(LedrailError, match="not settled"):
        doubler_reading(rawfile.read(case("doubler_unsettled.raw")), 100e-6)


def test_missing_or_garbled_block_run_fails():
    with pytest.raises(LedrailError, match="cannot read raw file"):
        rawfile.read(case("doubler_absent.raw"))
    with pytest.raises(LedrailError, match="garbled"):
        rawfile.read(case("garbled.raw"))
    with pytest.raises(LedrailError, match="no vector 'vddc'"):
        doubler_reading(rawfile.read(case("doubler_no_switches.raw")), 100e-6)


def test_core_source_from_the_netlist(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt core P1_0 OUT V2 VSS\nXT0 C0 D0 OUT V2 VSS tripler\n.ends core\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt core P1_0 OUT V2 VSS\nX0 OUT c1 d1 OUT sg13_lv_pmos w=4u l=0.13u\n.ends\n")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt driver IN OUT\n.ends\n")
    assert core_source(str(schematic)) == "schematic"
    assert core_source(str(extracted)) == "extracted"
    with pytest.raises(LedrailError, match="holds no core"):
        core_source(str(empty))


# FITTED PUMP ON FILE

def test_fit_written_and_read_back(tmp_path):
    pump = pump_of(KNOWN["lossy"])
    path = tmp_path / "model.json"
    model.write_fit(path, pump, 1.5e-9, {"corner": "tt", "figures": {"error_pct": 0.2}})
    again, tau = model.read_fit(path)
    assert again == pump
    assert tau == 1.5e-9
    assert model.rails(again, 1e-4) == model.rails(pump, 1e-4)


def test_fit_missing_or_garbled(tmp_path):
    with pytest.raises(LedrailError, match="cannot read"):
        model.read_fit(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"pump": {"vdd": 1.2')
    with pytest.raises(LedrailError, match="cannot read"):
        model.read_fit(garbled)
    partial = tmp_path / "partial.json"
    partial.write_text('{"pump": {"vdd": 1.2, "doubler": {"gain": 1}}, "tau": 1e-9}')
    with pytest.raises(LedrailError, match="no fitted pump"):
        model.read_fit(partial)
