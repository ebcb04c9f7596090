import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "ctrl_bench.sh"
RTL = ROOT / "rtl" / "ledrail_ctrl.sv"
FAULT = ROOT / "tests" / "faults" / "rest_count_ungated.patch"


def run_bench(rtl, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(["bash", str(SCRIPT), str(rtl)], capture_output=True, text=True,
                          env=environment, timeout=120)


def figures(stdout):
    lines = stdout.splitlines()[-3:]
    assert [line.split(" = ")[0] for line in lines] == ["failures", "reset_unknowns", "cpu_s"]
    assert float(lines[2].split(" = ")[1]) >= 0
    return [int(line.split(" = ")[1]) for line in lines[:2]]


def test_clean_rtl_passes(tmp_path):
    result = run_bench(RTL, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == [0, 0]


def test_planted_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    patched = subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(FAULT)],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    result = run_bench(copy / "rtl" / "ledrail_ctrl.sv", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[0] > 0
    assert "run0 released" in result.stdout


def test_broken_rtl_stops_the_bench(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text(RTL.read_text().replace("run0 <= &rest_count;", "run0 <= &rest_count"))
    result = run_bench(broken, tmp_path)
    assert result.returncode != 0
    assert "did not compile" in result.stderr
    assert "failures = " not in result.stdout
