import os
import subprocess
import sys

import pytest

from ledrail import LedrailError
from ledrail.layout_rules import check

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))
import make_layouts  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# The layouts are written afresh for each run, not committed
@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("layouts")
    make_layouts.write_all(str(path))
    return path


def figures(folder, name):
    return check(str(folder / f"{name}.gds"), "core")[1]


# LATCH-UP LU.b

@pytest.mark.parametrize("name, count, worst", [
    ("lu_inside", 0, 19.9),
    ("lu_outside", 1, 20.1),
    ("lu_diagonal_inside", 0, 19.9),
    ("lu_diagonal_outside", 1, 20.5),
])
def test_tie_reach(folder, name, count, worst):
    found = figures(folder, name)
    assert found["lu_b"] == count
    assert found["lu_b_worst_um"] == pytest.approx(worst, abs=0.005)


@pytest.mark.parametrize("name", ["lu_no_contact", "lu_no_metal", "lu_tie_in_well"])
def test_tie_needs_contact_and_pwell(folder, name):
    found = figures(folder, name)
    assert found["lu_b"] == 1
    assert found["lu_b_worst_um"] == float("inf")


def test_n_tap_in_nwell_is_not_judged(folder):
    found = figures(folder, "lu_tap_only")
    assert found["lu_b"] == 0
    assert found["lu_b_worst_um"] == 0


# WIDE METAL SPACING

QUIET = {"m1_wide_space": 0, "m1_wide10_space": 0, "mx_wide_space": 0, "mx_wide10_space": 0, "tm2_wide_space": 0}


@pytest.mark.parametrize("name, failing", [
    ("m1_021", "m1_wide_space"),
    ("m1_023", None),
    ("m1_narrow_021", None),
    ("m1_short_run", None),
    ("m1_run_15", "m1_wide_space"),
    ("m1_wide10_059", "m1_wide10_space"),
    ("m3_023", "mx_wide_space"),
    ("m3_025", None),
    ("m3_both_wide_023", "mx_wide_space"),
    ("m3_both_wide_025", None),
    ("m3_wide10_059", "mx_wide10_space"),
    ("m3_wide10_061", None),
    ("tm2_49", "tm2_wide_space"),
    ("tm2_51", None),
])
def test_wide_space(folder, name, failing):
    found = figures(folder, name)
    expected = dict(QUIET)
    if failing:
        expected[failing] = 1
    assert {key: found[key] for key in QUIET} == expected


# FILES THAT CANNOT BE CHECKED

@pytest.mark.parametrize("name, message", [
    ("missing", "no such file"),
    ("garbled", "not a readable GDS"),
    ("text", "not a readable GDS"),
    ("empty", "holds no shapes"),
])
def test_unreadable_fails(folder, name, message):
    with pytest.raises(LedrailError, match=message):
        check(str(folder / f"{name}.gds"), "core")


def test_missing_cell_fails(folder):
    with pytest.raises(LedrailError, match="no cell named nocell"):
        check(str(folder / "m1_021.gds"), "nocell")


def test_two_top_cells_need_a_name(folder):
    with pytest.raises(LedrailError, match="top cells are core, spare"):
        check(str(folder / "two_tops.gds"))
    assert check(str(folder / "two_tops.gds"), "core")[1]["m1_wide_space"] == 0


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "ledrail.layout_rules", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_figures(folder):
    result = run(str(folder / "lu_outside.gds"), "core")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "lu_b = 1" in lines
    assert "lu_b_worst_um = 20.100" in lines
    assert "m1_wide_space = 0" in lines
    assert "LU.b at" in result.stderr


def test_command_fails_without_figures(folder):
    result = run(str(folder / "garbled.gds"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not a readable GDS" in result.stderr
