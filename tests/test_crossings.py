import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def test_read_point_takes_the_figures_of_both_logs(tmp_path):
    point = tmp_path / "spec" / "hi" / "tt_vdd_1.2"
    write(str(point / "run.log"), "vout = 3.07\ncpu_s = 12.5\n")
    write(str(point / "post.log"), "ripple = 7.1e-3\n")
    found, figures, faults = crossings.read_point(str(tmp_path), "hi", ("run.log",))
    assert found == str(point)
    assert figures == {"vout": "3.07", "cpu_s": "12.5", "ripple": "7.1e-3"}
    assert faults == []


def test_read_point_names_a_missing_required_log(tmp_path):
    point = tmp_path / "spec" / "kitcell" / "tt_vdd_1.2"
    write(str(point / "run.log"), "cpu_s = 1\n")
    found, figures, faults = crossings.read_point(str(tmp_path), "kitcell", ("run.log", "post.log"))
    assert found == str(point)
    assert figures == {"cpu_s": "1"}
    assert faults == [f"{point / 'post.log'} is missing"]


def test_read_point_needs_exactly_one_run_folder(tmp_path):
    for name in ("tt_vdd_1.2", "tt_vdd_1.3"):
        write(str(tmp_path / "spec" / "hi" / name / "run.log"), "cpu_s = 1\n")
    found, figures, faults = crossings.read_point(str(tmp_path), "hi", ("run.log",))
    assert found is None and figures == {}
    assert faults == [f"expected one run folder under {tmp_path / 'spec' / 'hi'}, found 2"]
    found, _, faults = crossings.read_point(str(tmp_path), "lo", ("run.log",))
    assert found is None and faults == [f"expected one run folder under {tmp_path / 'spec' / 'lo'}, found 0"]
