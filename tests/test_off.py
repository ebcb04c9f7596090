import math
import os
import subprocess
import sys

import numpy as np
import pytest

import generated  # noqa: F401
from ledrail import LedrailError, rawfile
from ledrail.post import bleed_down, rest_levels, settle_time
from ledrail.stress import load_devices
from make_cases import binary_plot

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.2
FALL = 1e-6
DECK = "xdut.xdis.xm xdut.v2 xdut.g out out sg13_lv_pmos\nxdut.xctrl.xn xdut.q en 0 0 sg13_lv_nmos\n"


def decay(time, start, height, tau):
    return np.where(time < start, height, height * np.exp(-(time - start) / tau))


def wave_of(columns, path="off.raw"):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    return rawfile.Waveform(path, {}, names, ["voltage"] * len(names), data)


def rails(out_tau=100e-6, v2_tau=40e-6, out_floor=0.0):
    """EN falls at 1 us, after which OUT and V2 decay towards VDD with the given time constants."""
    time = np.concatenate((np.linspace(0.0, 2e-6, 2001), np.linspace(2.1e-6, 2e-3, 19000)))
    en = np.interp(time, [0.0, FALL, FALL + 0.1e-9, 1.0], [VDD, VDD, 0.0, 0.0])
    out = VDD + out_floor + decay(time, FALL, 2.4 - out_floor, out_tau)
    v2 = VDD + decay(time, FALL, 1.2, v2_tau)
    columns = {"time": time, "v(en)": en, "v(vdd)": np.full_like(time, VDD), "v(out)": out, "v(xdut.v2)": v2}

    # pump device: worst |Vds| 1.5 V before the fall, 1.38 V after it
    columns["v(xdut.g)"] = out.copy()
    columns["v(xdut.v2)"][(time > 0.5e-6) & (time < 0.6e-6)] = out[0] - 1.5
    columns["v(xdut.g)"][(time > 5e-6) & (time < 6e-6)] = out[(time > 5e-6) & (time < 6e-6)] - 1.38
    # logic device: |Vgd| of 1.44 V after the fall, and 0.3 V of forward bias
    columns["v(xdut.q)"] = np.where((time > 3e-6) & (time < 4e-6), 1.44, 0.0)
    columns["v(xdut.q)"][(time > 7e-6) & (time < 8e-6)] = -0.3
    return columns


@pytest.fixture
def devices(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("test deck\n" + DECK)
    return load_devices(str(deck))


# SETTLE TIME

def test_settle_time_of_a_decay():
    time = np.linspace(0.0, 2e-3, 200001)
    deviation = decay(time, 0.2e-3, 1.2, 100e-6)
    expected = 100e-6 * math.log(1.2 / 10e-3)
    assert settle_time(time, deviation, 10e-3, 0.2e-3) == pytest.approx(expected, rel=1e-4)
    assert settle_time(time, deviation, 10e-3, 0.1e-3) == pytest.approx(expected + 0.1e-3, rel=1e-4)


def test_settle_time_takes_the_last_exit():
    time = np.linspace(0.0, 10.0, 1001)
    deviation = np.interp(time, [0, 2, 4, 6, 8, 10], [1.0, 0.0, 0.0, -0.05, 0.0, 0.0])
    # back inside the band on the negative side at 6 + 2 * (0.04 / 0.05)
    assert settle_time(time, deviation, 0.01, 0.0) == pytest.approx(7.6, abs=1e-9)


def test_settle_time_inside_from_the_start():
    time = np.linspace(0.0, 1.0, 11)
    assert settle_time(time, np.full_like(time, -0.004), 0.01, 0.3) == 0.0


def test_settle_time_outside_at_the_end():
    time = np.linspace(0.0, 1.0, 11)
    deviation = np.interp(time, [0, 0.5, 0.9, 1.0], [1.0, 0.0, 0.0, 0.02])
    assert settle_time(time, deviation, 0.01, 0.0) is None


# BLEED-DOWN FIGURES

def test_bleed_down_figures(devices):
    figures, misses = bleed_down(wave_of(rails()), devices, VDD)
    assert misses == []
    assert figures["out_rest_us"] == pytest.approx(100 * math.log(2.4 / 10e-3), rel=2e-3)
    assert figures["v2_rest_us"] == pytest.approx(40 * math.log(1.2 / 10e-3), rel=2e-3)
    assert figures["vout_v"] == pytest.approx(3.6, abs=1e-6)
    assert figures["vout_drift_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["ratio"] == pytest.approx(1.44 / VDD, rel=1e-6)
    assert figures["ratio_pump"] == pytest.approx(1.38 / VDD, rel=2e-3)
    assert figures["forward_v"] == pytest.approx(0.3, rel=1e-9)


def test_bleed_down_miss_is_reported(devices):
    figures, misses = bleed_down(wave_of(rails(out_floor=25e-3)), devices, VDD)
    assert "out_rest_us" not in figures
    assert figures["out_rest_miss_mv"] == pytest.approx(25.0, abs=1e-3)
    assert "v2_rest_us" in figures
    assert len(misses) == 1 and misses[0].startswith("OUT is not within 10 mV of VDD")


@pytest.mark.parametrize("vector, message", [("v(xdut.v2)", r"no vector 'xdut\.v2'"), ("v(en)", r"no vector 'en'")])
def test_bleed_down_needs_its_vectors(devices, vector, message):
    columns = rails()
    del columns[vector]
    with pytest.raises(LedrailError, match=message):
        bleed_down(wave_of(columns), devices, VDD)


def test_bleed_down_needs_one_en_fall(devices):
    columns = rails()
    time = columns["time"]
    columns["v(en)"] = np.where((time > 0.2e-6) & (time < 0.3e-6), 0.0, columns["v(en)"])
    with pytest.raises(LedrailError, match="EN crosses VDD/2 downwards 2 times"):
        bleed_down(wave_of(columns), devices, VDD)


# POST STEP

def post_step(folder, bench="off"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "ledrail.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def write_run(folder, columns, bench="off"):
    (folder / f"{bench}.raw").write_bytes(binary_plot("test run", columns))
    (folder / "run.sp").write_text("test deck\n" + DECK)
    (folder / "run.log").write_text("Total analysis time (seconds) = 12.5\n")


def test_post_step_passes_at_rest(tmp_path):
    write_run(tmp_path, rails())
    result = post_step(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "not reached" not in result.stdout
    assert "out_rest_us = 548.0" in result.stdout
    assert "cpu_s = 12.5" in result.stdout


def test_post_step_fails_on_a_miss(tmp_path):
    write_run(tmp_path, rails(out_floor=25e-3))
    result = post_step(tmp_path)
    assert result.returncode == 1
    assert "out_rest_miss_mv = 25" in result.stdout
    assert "not reached: OUT is not within 10 mV of VDD" in result.stdout
    assert "ratio_pump = " in result.stdout


def test_post_step_fails_without_its_raw_file(tmp_path):
    write_run(tmp_path, rails())
    (tmp_path / "off.raw").unlink()
    result = post_step(tmp_path)
    assert result.returncode == 1
    assert "cannot read raw file" in result.stderr


# REST LEVELS

def rest_rails(out_rest=-30e-3, v2_rest=20e-3, out_slope=0.0, v2_slope=0.0, stop=2e-3):
    """VDD ramps in 20 ns with EN low, then each rail settles from zero onto VDD plus its rest
    offset, plus a straight drift in V/s."""
    time = np.concatenate((np.linspace(0.0, 1e-6, 1001), np.linspace(1.01e-6, stop, 4000)))
    rise = 1 - np.exp(-time / 50e-6)
    return {"time": time, "v(en)": np.zeros_like(time), "v(vdd)": np.interp(time, [0.0, 20e-9, 1.0], [0.0, VDD, VDD]),
            "v(out)": (VDD + out_rest) * rise + out_slope * time,
            "v(xdut.v2)": (VDD + v2_rest) * rise + v2_slope * time}


@pytest.mark.parametrize("out_rest, v2_rest", [(-30e-3, 20e-3), (20e-3, -30e-3), (-450e-3, -220e-3)])
def test_each_rail_gets_its_own_rest_offset(out_rest, v2_rest):
    figures = rest_levels(wave_of(rest_rails(out_rest, v2_rest), "rest.raw"), VDD)
    assert figures["out_offset_mv"] == pytest.approx(1e3 * out_rest, abs=1e-3)
    assert figures["v2_offset_mv"] == pytest.approx(1e3 * v2_rest, abs=1e-3)
    assert figures["drift_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("out_slope, v2_slope, worst", [(0.0, -8.0, 2.0), (-8.0, 4.0, 2.0), (4.0, -8.0, 2.0),
                                                        (12.0, 0.0, 3.0)])
def test_rest_drift_takes_the_rail_that_moves_more(out_slope, v2_slope, worst):
    # 4 V/s is 1 mV between the halves of the last half millisecond
    figures = rest_levels(wave_of(rest_rails(out_slope=out_slope, v2_slope=v2_slope), "rest.raw"), VDD)
    assert figures["out_drift_mv"] == pytest.approx(out_slope / 4, abs=1e-6)
    assert figures["v2_drift_mv"] == pytest.approx(v2_slope / 4, abs=1e-6)
    assert figures["drift_mv"] == pytest.approx(worst, rel=1e-6)


def test_a_rest_run_cut_short_fails():
    with pytest.raises(LedrailError, match="outside the data"):
        rest_levels(wave_of(rest_rails(stop=1.8e-3), "rest.raw"), VDD)


def test_en_raised_in_the_rest_run_fails():
    columns = rest_rails()
    columns["v(en)"] = np.where(columns["time"] > 1e-3, VDD, 0.0)
    with pytest.raises(LedrailError, match="EN rises above VDD/2"):
        rest_levels(wave_of(columns, "rest.raw"), VDD)


@pytest.mark.parametrize("vector, message", [("v(xdut.v2)", r"no vector 'xdut\.v2'"), ("v(vdd)", r"no vector 'vdd'")])
def test_rest_needs_its_vectors(vector, message):
    columns = rest_rails()
    del columns[vector]
    with pytest.raises(LedrailError, match=message):
        rest_levels(wave_of(columns, "rest.raw"), VDD)


def test_rest_post_step_prints_the_offsets(tmp_path):
    write_run(tmp_path, rest_rails(), "rest")
    result = post_step(tmp_path, "rest")
    assert result.returncode == 0, result.stderr
    assert "out_offset_mv = -30" in result.stdout
    assert "v2_offset_mv = 20" in result.stdout
    assert "cpu_s = 12.5" in result.stdout


def test_rest_post_step_prints_a_moving_rail(tmp_path):
    write_run(tmp_path, rest_rails(out_slope=20.0), "rest")
    result = post_step(tmp_path, "rest")
    assert result.returncode == 0, result.stderr
    assert "out_offset_mv = " in result.stdout
    assert "drift_mv = 5" in result.stdout.splitlines()


def test_rest_post_step_fails_without_its_raw_file(tmp_path):
    write_run(tmp_path, rest_rails(), "rest")
    (tmp_path / "rest.raw").unlink()
    result = post_step(tmp_path, "rest")
    assert result.returncode == 1
    assert "cannot read raw file" in result.stderr
