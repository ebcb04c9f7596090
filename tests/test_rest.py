import os
import subprocess
import sys

import numpy as np
import pytest

import generated  # noqa: F401
from ledrail import LedrailError, rawfile
from ledrail.post import rest_levels
from make_cases import binary_plot

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.2


def rails(out_rest=-30e-3, v2_rest=20e-3, out_slope=0.0, v2_slope=0.0, stop=2e-3):
    """VDD ramps in 20 ns, then each rail settles from zero onto VDD plus its rest offset, plus a
    straight drift in V/s."""
    time = np.concatenate((np.linspace(0.0, 1e-6, 1001), np.linspace(1.01e-6, stop, 4000)))
    vdd = np.interp(time, [0.0, 20e-9, 1.0], [0.0, VDD, VDD])
    rise = 1 - np.exp(-time / 50e-6)
    return {"time": time, "v(en)": np.zeros_like(time), "v(vdd)": vdd,
            "v(out)": (VDD + out_rest) * rise + out_slope * time,
            "v(xdut.v2)": (VDD + v2_rest) * rise + v2_slope * time}


def wave_of(columns, path="rest.raw"):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    return rawfile.Waveform(path, {}, names, ["voltage"] * len(names), data)


# REST LEVELS

@pytest.mark.parametrize("out_rest, v2_rest", [(-30e-3, 20e-3), (20e-3, -30e-3), (-450e-3, -220e-3)])
def test_each_rail_gets_its_own_offset(out_rest, v2_rest):
    figures, misses = rest_levels(wave_of(rails(out_rest, v2_rest)), VDD)
    assert misses == []
    assert figures["out_offset_mv"] == pytest.approx(1e3 * out_rest, abs=1e-3)
    assert figures["v2_offset_mv"] == pytest.approx(1e3 * v2_rest, abs=1e-3)
    assert figures["out_drift_mv"] == pytest.approx(0.0, abs=1e-3)


def test_a_rail_still_moving_is_a_miss():
    # 8 V/s is 2 mV between the halves of the last half millisecond
    figures, misses = rest_levels(wave_of(rails(v2_slope=-8.0)), VDD)
    assert figures["v2_drift_mv"] == pytest.approx(-2.0, rel=1e-3)
    assert len(misses) == 1
    assert misses[0].startswith("V2 moves -2.00 mV") and "not settled" in misses[0]


def test_a_run_cut_short_fails():
    with pytest.raises(LedrailError, match="outside the data"):
        rest_levels(wave_of(rails(stop=1.8e-3)), VDD)


def test_en_raised_fails():
    columns = rails()
    columns["v(en)"] = np.where(columns["time"] > 1e-3, VDD, 0.0)
    with pytest.raises(LedrailError, match="EN rises above VDD/2"):
        rest_levels(wave_of(columns), VDD)


@pytest.mark.parametrize("vector, message", [("v(xdut.v2)", r"no vector 'xdut\.v2'"), ("v(vdd)", r"no vector 'vdd'")])
def test_rest_needs_its_vectors(vector, message):
    columns = rails()
    del columns[vector]
    with pytest.raises(LedrailError, match=message):
        rest_levels(wave_of(columns), VDD)


# POST STEP

def post_rest(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "ledrail.post", "rest"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def write_run(folder, columns):
    (folder / "rest.raw").write_bytes(binary_plot("test run", columns))
    (folder / "run.sp").write_text("test deck\nxdut.xdiv.xm xdut.fb xdut.vdd xdut.vdd xdut.vdd sg13_lv_pmos\n")
    (folder / "run.log").write_text("Total analysis time (seconds) = 5.5\n")


def test_post_step_prints_the_offsets(tmp_path):
    write_run(tmp_path, rails())
    result = post_rest(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "out_offset_mv = -30" in result.stdout
    assert "v2_offset_mv = 20" in result.stdout
    assert "cpu_s = 5.5" in result.stdout


def test_post_step_fails_on_a_moving_rail(tmp_path):
    write_run(tmp_path, rails(out_slope=20.0))
    result = post_rest(tmp_path)
    assert result.returncode == 1
    assert "out_offset_mv = " in result.stdout
    assert "not reached: OUT moves +5.00 mV" in result.stdout


def test_post_step_fails_without_its_raw_file(tmp_path):
    write_run(tmp_path, rails())
    (tmp_path / "rest.raw").unlink()
    result = post_rest(tmp_path)
    assert result.returncode == 1
    assert "cannot read raw file" in result.stderr
