"""Calibration logic bench tests"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = Path("benches/logic.py")
RTL = ROOT / "rtl" / "cal_fsm.sv"
FAULT = ROOT / "tests" / "faults" / "search_keeps_lowest.patch"


def run_bench(*arguments):
    command = [sys.executable, str(BENCH), *map(str, arguments)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, flush=True)
    return result


def figures(stdout):
    values = dict(re.findall(r"^(\w+) = (\d+)$", stdout, re.MULTILINE))
    return {name: int(value) for name, value in values.items()}


def test_clean_logic_passes(tmp_path):
    result = run_bench("--build", tmp_path / "build")
    assert result.returncode == 0, result.stderr[-3000:]
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}


def test_search_keeps_lowest_fails(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")

    # Plant the fault in a copy of the logic
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL, tmp_path / "rtl" / "cal_fsm.sv")
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULT)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (tmp_path / "rtl" / "cal_fsm.sv").read_text() != RTL.read_text()

    result = run_bench("--rtl", tmp_path / "rtl" / "cal_fsm.sv", "--build", tmp_path / "build")
    assert result.returncode == 0, result.stderr[-3000:]
    assert figures(result.stdout)["failures"] > 0


def test_broken_logic_is_an_error(tmp_path):
    broken = tmp_path / "cal_fsm.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))

    result = run_bench("--rtl", broken, "--build", tmp_path / "build")
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert "logic bench error" in result.stderr


def test_missing_logic_is_an_error(tmp_path):
    result = run_bench("--rtl", tmp_path / "missing.sv", "--build", tmp_path / "build")
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert "missing" in result.stderr


def test_missing_tool_is_an_error(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    command = [sys.executable, str(BENCH), "--build", str(tmp_path / "build")]
    print(" ".join(command), "with an empty PATH", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": str(empty)})
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert "verilator is not on PATH" in result.stderr
