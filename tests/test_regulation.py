import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import generated
from ledrail import LedrailError
from ledrail.post import reference_voltage
from ledrail.regulation import LoadStep, count_rings, load_steps, measure, ripple_average
from make_cases import HIGH_RANGE, damped, regulated_chain

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SETPOINT = 2.9

# The 20 ns average rounds the first peak of the 2 MHz swing by up to 0.24 mV
PEAK_MV = 0.3


def overshoot(zeta):
    return math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))


def chain(**changes):
    case = dict(HIGH_RANGE, **changes)
    time, out, _, load = regulated_chain(**case)
    return case, time, out, load_steps(time, load)


def recovery(case, index):
    """Time from step index until the noiseless response stays within 1% of the setpoint."""
    tau = np.arange(0.0, 2e-6, 1e-12)
    loads = case["loads"]
    direction = -1.0 if loads[index + 1] > loads[index] else 1.0
    deviation = case["levels"][index + 1] + direction * damped(tau, case["excursions"][index], case["zetas"][index])
    outside = np.nonzero(np.abs(deviation - SETPOINT) > 0.01 * SETPOINT)[0]
    return tau[outside[-1]] if outside.size else 0.0


# RIPPLE AVERAGE

def test_average_removes_the_ripple_without_lag():
    time = np.arange(0.0, 1e-6, 0.1e-9)
    cycle = ((time - 3e-9) / 20e-9) % 1.0
    ramp = 2.9 + 1e6 * time * 0.01
    points, averaged = ripple_average(time, ramp + 7e-3 * (np.abs(2 * cycle - 1) - 0.5), 0.2e-6, 0.8e-6)
    # a trailing average would sit 10 ns, here 0.1 mV, behind the ramp
    assert np.max(np.abs(averaged - (2.9 + 1e4 * points))) < 1e-6
    assert points[0] == pytest.approx(0.2e-6) and points[-1] == pytest.approx(0.8e-6)


def test_average_needs_half_a_period_each_side():
    time = np.arange(0.0, 1e-6, 0.1e-9)
    values = np.full(time.size, 2.9)
    with pytest.raises(LedrailError, match="outside the data"):
        ripple_average(time, values, 5e-9, 0.5e-6)
    with pytest.raises(LedrailError, match="outside the data"):
        ripple_average(time, values, 0.5e-6, time[-1] - 5e-9)
    with pytest.raises(LedrailError, match="empty window"):
        ripple_average(time, values, 0.6e-6, 0.5e-6)


# LOAD STEPS

def test_load_steps_are_timed_halfway_along_each_edge():
    _, _, _, steps = chain()
    assert [step.time for step in steps] == pytest.approx([1e-6, 3e-6, 5e-6, 7e-6], abs=0.05e-9)
    assert [(step.before_ua, step.after_ua) for step in steps] == [(100, 20), (20, 100), (100, 20), (20, 0)]
    assert [step.up for step in steps] == [False, True, False, False]


def test_a_wiggle_under_a_microamp_is_no_step():
    time = np.arange(0.0, 2e-6, 0.1e-9)
    load = np.interp(time, [0, 0.5e-6, 0.51e-6, 1e-6, 1.01e-6, 2e-6], [20, 20, 20.5, 20.5, 0, 0])
    steps = load_steps(time, load)
    assert len(steps) == 1
    assert steps[0].time == pytest.approx(1.005e-6, abs=0.05e-9)
    assert (steps[0].before_ua, steps[0].after_ua) == (20.5, 0.0)


def test_load_steps_need_a_whole_trace():
    time = np.arange(0.0, 1e-6, 1e-9)
    with pytest.raises(LedrailError, match="differ in shape"):
        load_steps(time, np.zeros(time.size - 1))


# RINGS

def test_rings_count_swings_past_the_band_only():
    assert count_rings(np.array([-5e-3, 0.5e-3, -0.5e-3, 3e-3, -2e-3, 0.2e-3])) == 2
    assert count_rings(np.array([5e-3, 0.9e-3, -0.9e-3, 0.0])) == 0


# CHAINED RUN

def test_figures_of_the_high_range_chain():
    case, time, out, steps = chain()
    result = measure(time, out, steps, SETPOINT)
    figures = result.figures
    assert result.misses == []

    assert figures["error_full_pct"] == pytest.approx(100 * 0.02 / 2.9, abs=1e-3)
    assert figures["error_none_pct"] == pytest.approx(-100 * 0.01 / 2.9, abs=1e-3)
    assert figures["error_pct"] == pytest.approx(100 * 0.02 / 2.9, abs=1e-3)
    assert figures["ripple_mv"] == pytest.approx(7.0, abs=0.02)

    # Step 2 is the step up: 90 mV under its new level, which is 3 mV under the old one
    assert figures["droop_mv"] == pytest.approx(93.0, abs=PEAK_MV)
    assert figures["step2_droop_mv"] == pytest.approx(93.0, abs=PEAK_MV)
    assert figures["step1_rise_mv"] == pytest.approx(35.0, abs=PEAK_MV)
    assert figures["step4_rise_mv"] == pytest.approx(5.0, abs=PEAK_MV)
    for number, (excursion, zeta) in enumerate(zip(case["excursions"], case["zetas"]), 1):
        assert figures[f"step{number}_excursion_mv"] == pytest.approx(1e3 * excursion, abs=PEAK_MV)
        assert figures[f"step{number}_overshoot_pct"] == pytest.approx(100 * overshoot(zeta), abs=0.1)
    assert figures["overshoot_pct"] == pytest.approx(100 * overshoot(0.5), abs=0.1)
    assert [figures[f"step{number}_rings"] for number in range(1, 5)] == [1, 2, 1, 0]

    expected = [recovery(case, index) for index in range(4)]
    assert expected[3] == 0.0 and min(expected[:3]) > 50e-9
    for number, value in enumerate(expected, 1):
        assert figures[f"step{number}_recover_us"] == pytest.approx(1e6 * value, abs=2e-3)
    assert figures["recover_us"] == pytest.approx(1e6 * max(expected), abs=2e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_each_worst_in_either_order(reverse):
    def ordered(values):
        return values[::-1] if reverse else values

    # Two steps up (the first and the third), so that the droop has a worst to pick
    case = dict(levels=ordered([2.93, 2.905, 2.91, 2.902, 2.89]), loads=[20, 100, 20, 100, 0],
                steps=[1e-6, 3e-6, 5e-6, 7e-6],
                excursions=[0.09, 0.03, 0.06, 0.02] if reverse else [0.06, 0.03, 0.09, 0.02],
                zetas=ordered([0.45, 0.7, 0.6, 0.8]), ripples=ordered([9e-3, 2e-3, 2e-3, 2e-3, 3e-3]), stop=9e-6)
    time, out, _, load = regulated_chain(**case)
    figures = measure(time, out, load_steps(time, load), SETPOINT).figures

    levels, excursions = case["levels"], case["excursions"]
    droops = [levels[index] - levels[index + 1] + excursions[index] for index in (0, 2)]
    assert droops[0] != pytest.approx(droops[1], abs=5e-3)
    assert figures["droop_mv"] == pytest.approx(1e3 * max(droops), abs=PEAK_MV)
    assert figures["overshoot_pct"] == pytest.approx(100 * overshoot(0.45), abs=0.1)
    assert figures["ripple_mv"] == pytest.approx(9.0, abs=0.01)
    assert figures["error_pct"] == pytest.approx(100 * 0.03 / 2.9, abs=1e-3)
    assert figures["error_full_pct"] == pytest.approx(100 * (levels[0] - 2.9) / 2.9, abs=1e-3)
    assert figures["error_none_pct"] == pytest.approx(100 * (levels[-1] - 2.9) / 2.9, abs=1e-3)


# MISSES AND ERRORS

def test_a_level_outside_the_band_is_a_miss_with_its_end_value():
    # no load settles 1.5% high: inside the error row, outside the recovery band
    case, time, out, steps = chain(levels=[2.92, 2.905, 2.902, 2.905, 2.9435])
    result = measure(time, out, steps, SETPOINT)
    assert "recover_us" not in result.figures and "step4_recover_us" not in result.figures
    assert result.figures["step4_recover_miss_mv"] == pytest.approx(43.5, abs=0.01)
    assert result.figures["error_none_pct"] == pytest.approx(1.5, abs=1e-3)
    assert len(result.misses) == 1
    assert result.misses[0].startswith("OUT is not within 1% of 2.9 V by the end of the level after the step at 7")


def test_a_level_still_moving_is_a_miss():
    case, time, out, steps = chain()
    out = out + np.where(time > 8.6e-6, 5e3 * (time - 8.6e-6), 0.0)
    misses = measure(time, out, steps, SETPOINT).misses
    assert len(misses) == 1 and "8.6 to 9 us" in misses[0] and "not settled" in misses[0]


def test_a_step_with_no_data_after_it():
    case, time, out, steps = chain()
    steps.append(LoadStep(float(time[-1]), 0.0, 100.0))
    with pytest.raises(LedrailError, match="has no data after it"):
        measure(time, out, steps, SETPOINT)


def test_a_level_shorter_than_its_settled_window():
    case, time, out, steps = chain()
    steps.insert(2, LoadStep(3.3e-6, 100.0, 100.0))
    with pytest.raises(LedrailError, match=r"lasts 0.3 us, not longer than its 0.4 us settled window"):
        measure(time, out, steps, SETPOINT)


def test_a_first_window_before_the_data():
    case, time, out, steps = chain()
    steps[0] = LoadStep(0.3e-6, 100.0, 20.0)
    with pytest.raises(LedrailError, match="outside the data"):
        measure(time, out, steps, SETPOINT)


def test_steps_out_of_order_or_missing():
    case, time, out, steps = chain()
    with pytest.raises(LedrailError, match="out of order"):
        measure(time, out, steps[::-1], SETPOINT)
    with pytest.raises(LedrailError, match="no load step"):
        measure(time, out, [], SETPOINT)
    with pytest.raises(LedrailError, match="no load step up"):
        measure(time, out, [step for step in steps if not step.up][:1], SETPOINT)


# POST STEP

def post_reg(folder, raw="reg.raw", vref=None):
    shutil.copy(os.path.join(generated.FOLDER, raw), folder / "reg.raw")
    (folder / "run.sp").write_text("ledrail regulated\n.param vref=0.58\nR1 out 0 1k\n")
    (folder / "run.log").write_text("Total analysis time (seconds) = 40.5\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    environment.pop("SIGNOFF_VREF", None)
    if vref is not None:
        environment["SIGNOFF_VREF"] = vref
    return subprocess.run([sys.executable, "-m", "ledrail.post", "reg"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


def test_post_step_prints_the_figures_and_rings(tmp_path):
    result = post_reg(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["setpoint_v"] == pytest.approx(2.9)
    assert figures["droop_mv"] == pytest.approx(93.0, abs=PEAK_MV)
    assert figures["overshoot_pct"] == pytest.approx(100 * overshoot(0.5), abs=0.1)
    assert [figures[f"step{number}_rings"] for number in range(1, 5)] == [1, 2, 1, 0]
    assert figures["cpu_s"] == 40.5


def test_post_step_takes_the_corner_reference(tmp_path):
    figures = printed(post_reg(tmp_path, vref="0.583").stdout)
    assert figures["setpoint_v"] == pytest.approx(2.915)
    assert figures["error_full_pct"] == pytest.approx(100 * (2.92 - 2.915) / 2.915, abs=1e-3)


def test_post_step_needs_the_load(tmp_path):
    result = post_reg(tmp_path, raw="reg_no_iset.raw")
    assert result.returncode == 1
    assert "no vector 'iset'" in result.stderr


def test_reference_from_the_deck_needs_one_value(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    (tmp_path / "run.sp").write_text("ledrail regulated\n.param vref=0.58\n.param vdd=1.2 vref=0.55\n")
    with pytest.raises(LedrailError, match=r"2 values of \.param vref \(0\.55, 0\.58\)"):
        reference_voltage(str(tmp_path))
    (tmp_path / "run.sp").write_text("ledrail regulated\n.param vdd=1.2 vref = {0.6}\n")
    assert reference_voltage(str(tmp_path)) == pytest.approx(0.6)
