import os

import numpy as np
import pytest

from generated import FOLDER
from ledrail import LedrailError, rawfile


def case(name):
    return os.path.join(FOLDER, name)


# GOOD FILES

def test_binary_takes_last_plot():
    wave = rawfile.read(case("pump_binary.raw"))
    assert wave.title.endswith("(last plot)")
    assert len(wave) == 41
    assert wave.time[1] == pytest.approx(0.5e-9, rel=1e-12)
    assert wave.time[-1] == pytest.approx(20e-9, rel=1e-12)

    # sine peak at 5 ns is 10 mV in the last plot and 50 mV in the first
    out = wave.vector("v(out)")
    assert out[10] == pytest.approx(3.31, abs=1e-12)
    assert out[30] == pytest.approx(3.29, abs=1e-12)


def test_binary_values_and_signs():
    wave = rawfile.read(case("pump_binary.raw"))
    c0 = wave.vector("v(xdut.xcore.c0)")
    assert c0[19] == 0.0
    assert c0[20] == 1.2
    current = wave.vector("i(vdd)")
    assert current[0] == pytest.approx(-1e-4, rel=1e-12)
    assert current[-1] == pytest.approx(-2e-4, rel=1e-12)


def test_names_are_case_insensitive_and_wrapper_optional():
    wave = rawfile.read(case("pump_binary.raw"))
    out = wave.vector("v(out)")
    assert np.array_equal(wave.vector("out"), out)
    assert np.array_equal(wave.vector("V(OUT)"), out)
    assert np.array_equal(wave.vector("XDUT.XCORE.C0"), wave.vector("v(xdut.xcore.c0)"))
    assert np.array_equal(wave.vector("I(VDD)"), wave.vector("i(vdd)"))
    assert np.array_equal(wave.vector("TIME"), wave.time)
    assert wave.has("out") and not wave.has("vdd")


def test_ascii_matches_binary():
    ascii_wave = rawfile.read(case("pump_ascii.raw"))
    binary_wave = rawfile.read(case("pump_binary.raw"))
    assert ascii_wave.names == binary_wave.names
    for name in binary_wave.names:
        assert np.allclose(ascii_wave.vector(name), binary_wave.vector(name), rtol=1e-14, atol=0)


def test_file_written_by_ngspice():
    wave = rawfile.read(case("ngspice_rc.raw"))
    assert wave.names == ["time", "v(a)", "i(v1)"]
    assert wave.time[-1] == pytest.approx(1e-6, rel=1e-9)
    expected = np.sin(2 * np.pi * 1e6 * wave.time)
    assert np.allclose(wave.vector("a"), expected, atol=1e-9)

    # the source current flows out of its positive node into the resistor
    assert np.allclose(wave.vector("i(v1)"), -expected / 1e3, atol=1e-12)


# BROKEN FILES

def test_missing_file():
    with pytest.raises(LedrailError, match=r"nothere\.raw: cannot read raw file"):
        rawfile.read(case("nothere.raw"))


def test_truncated_binary():
    with pytest.raises(LedrailError, match=r"truncated\.raw: truncated, header says 41 points but the file holds 37"):
        rawfile.read(case("truncated.raw"))


def test_truncated_ascii(tmp_path):
    content = open(case("pump_ascii.raw"), "rb").read()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(content[: len(content) // 2])
    with pytest.raises(LedrailError, match=r"cut\.raw: truncated, header says 41 points"):
        rawfile.read(cut)


def test_garbled_field():
    with pytest.raises(LedrailError, match=r"garbled\.raw: garbled header field 'no\. variables': 'four'"):
        rawfile.read(case("garbled.raw"))


def test_missing_field():
    with pytest.raises(LedrailError, match=r"missing_points\.raw: header field 'no\. points' missing"):
        rawfile.read(case("missing_points.raw"))


def test_complex_refused():
    with pytest.raises(LedrailError, match=r"complex\.raw: complex data"):
        rawfile.read(case("complex.raw"))


def test_not_a_raw_file(tmp_path):
    noise = tmp_path / "noise.raw"
    noise.write_bytes(np.random.default_rng(7).bytes(600))
    with pytest.raises(LedrailError, match=r"noise\.raw: (not an ngspice raw file|garbled header line)"):
        rawfile.read(noise)

    text = tmp_path / "text.raw"
    text.write_text("hello\nworld\n")
    with pytest.raises(LedrailError, match=r"text\.raw: not an ngspice raw file"):
        rawfile.read(text)

    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(LedrailError, match=r"empty\.raw: raw file is empty"):
        rawfile.read(empty)


def test_garbled_ascii_value(tmp_path):
    content = open(case("pump_ascii.raw"), "rb").read()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(content.replace(b"3.300000000000000e+00", b"3.3x0000000000000e+00", 1))
    with pytest.raises(LedrailError, match=r"bad\.raw: garbled value in point 0"):
        rawfile.read(bad)


def test_missing_vector_names_it_and_lists_others():
    wave = rawfile.read(case("pump_binary.raw"))
    with pytest.raises(LedrailError, match=r"pump_binary\.raw: no vector 'v\(nope\)' \(it holds time, v\(out\), "):
        wave.vector("v(nope)")
