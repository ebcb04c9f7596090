import numpy as np
import pytest

from ledrail import LedrailError
from ledrail.post import cpu_seconds, group_ratios, unsettled
from ledrail.stress import Device, DeviceStress, StressReport

VDD = 1.2


def entry(name, worst):
    device = Device(name, "nmos", "d", "g", "s", "0", "case")
    return DeviceStress(device, worst, 0.0, 0.5 * worst, 0.0, 0.2 * worst, 0.0, 0.0, 0.0, 0.0, 0.0)


def report(entries):
    return StressReport(entries, VDD, 0.0, 1e-6)


# DEVICE GROUPS

@pytest.mark.parametrize("reverse", [False, True])
def test_each_group_takes_its_own_worst(reverse):
    entries = [entry("xdut.xctrl.xff.xm1", 1.56), entry("xdut.xctrl.xbuf.xm2", 1.2),
               entry("xdut.xpg.xreq.xmpb", 1.44), entry("xdut.xpg.xg10.xmna", 0.6),
               entry("xdut.xcore.xm1", 1.29), entry("xdut.xdis.xmp3", 0.9)]
    if reverse:
        entries.reverse()
    ratios = group_ratios(report(entries))
    assert ratios == pytest.approx({"pump": 1.29 / VDD, "ctrl": 1.56 / VDD, "phase": 1.44 / VDD}, rel=1e-12)


def test_a_name_outside_the_prefixes_is_the_pump():
    # xdut.xpgx is not inside xdut.xpg
    ratios = group_ratios(report([entry("xdut.xpgx.xm", 1.5), entry("xdut.xpg.xm", 0.6), entry("xdut.xctrl.xm", 0.6)]))
    assert ratios["pump"] == pytest.approx(1.25)
    assert ratios["phase"] == pytest.approx(0.5)


def test_a_group_without_devices_fails():
    with pytest.raises(LedrailError, match="no phase devices"):
        group_ratios(report([entry("xdut.xctrl.xm", 1.0), entry("xdut.xcore.xm", 1.0)]))


def test_only_the_named_groups():
    ratios = group_ratios(report([entry("xdut.xcore.xm", 1.32)]), ["pump"])
    assert ratios == {"pump": pytest.approx(1.1)}


# SETTLED WINDOWS

@pytest.mark.parametrize("drift_mv", [0.0, 0.99, -0.99])
def test_a_window_within_a_millivolt_has_settled(drift_mv):
    assert unsettled(drift_mv, 0.3e-6, 0.7e-6) == []


@pytest.mark.parametrize("drift_mv", [1.01, -1.01, 4.9])
def test_a_window_that_moves_more_is_a_miss(drift_mv):
    misses = unsettled(drift_mv, 0.3e-6, 0.7e-6)
    assert len(misses) == 1
    assert "0.3 to 0.7 us" in misses[0] and "not settled" in misses[0]


# CPU TIME

def test_cpu_time_takes_the_last_line_or_the_sum(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 5.5\nother\nTotal analysis time (seconds) = 2.25\n")
    assert cpu_seconds(str(log)) == pytest.approx(2.25)
    assert cpu_seconds(str(log), each_run=True) == pytest.approx(7.75)


def test_cpu_time_needs_its_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("no analysis here\n")
    with pytest.raises(LedrailError, match="rusage time"):
        cpu_seconds(str(log), each_run=True)


def test_steady_window_follows_where_the_deck_stopped():
    from ledrail.post import STEADY_RUN_ON, STEADY_WINDOW, steady_window
    assert steady_window(np.linspace(0, 0.60003e-6, 7)) == STEADY_WINDOW
    assert steady_window(np.linspace(0, 1.0e-6, 7)) == STEADY_RUN_ON
    with pytest.raises(LedrailError, match="stops at 0.5 us"):
        steady_window(np.linspace(0, 0.5e-6, 7))
