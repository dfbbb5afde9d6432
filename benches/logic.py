#!/usr/bin/env python3
"""Calibration logic bench: Verilator testbench and Icarus reset test."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/cal_fsm.sv")
TESTBENCH = Path("tests/logic/cal_fsm_tb.sv")
RESET_TEST = Path("tests/logic/cal_fsm_reset_tb.sv")
BUILD = Path("build")

FAILURES = re.compile(r"^failures = (\d+)$", re.MULTILINE)
UNKNOWN_OUTPUTS = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def require_tool(name):
    if shutil.which(name) is None:
        raise BenchError(f"{name} is not on PATH")


def require_file(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")


def run(command, what):
    """Run a command, echo its output to stderr as it comes, and return it."""
    command = [str(part) for part in command]
    progress("$ " + " ".join(command))
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
    except OSError as error:
        raise BenchError(f"{what} could not start: {error}") from error
    lines = []
    for line in process.stdout:
        lines.append(line)
        progress("  " + line.rstrip("\n"))
    status = process.wait()
    if status != 0:
        raise BenchError(f"{what} failed with exit status {status}")
    return "".join(lines)


def figure(pattern, output, name):
    found = pattern.findall(output)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def fresh_folder(path):
    # Start from an empty folder, so that a failed build can never leave an
    # earlier executable behind to be run.
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)


def run_testbench(rtl, build):
    require_tool("verilator")
    folder = build / "logic_bench"
    fresh_folder(folder)

    # The testbench carries its own time unit and the logic has none.
    run(["verilator", "--binary", "--timing", "-j", "2", "--timescale", "1ns/1ps",
         "--top-module", "cal_fsm_tb", "--Mdir", folder, "-o", "cal_fsm_tb", rtl, TESTBENCH],
        "Verilator build")
    executable = folder / "cal_fsm_tb"
    require_file(executable)

    output = run([executable], "Verilator testbench")
    return figure(FAILURES, output, "failures")


def run_reset_test(rtl, build):
    require_tool("iverilog")
    require_tool("vvp")
    folder = build / "logic_reset"
    fresh_folder(folder)

    compiled = folder / "cal_fsm_reset_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", compiled, rtl, RESET_TEST], "Icarus build")
    require_file(compiled)

    output = run(["vvp", "-n", compiled], "Icarus reset test")
    return figure(UNKNOWN_OUTPUTS, output, "unknown_outputs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="calibration logic source")
    parser.add_argument("--build", type=Path, default=BUILD, help="folder for the builds")
    arguments = parser.parse_args()

    try:
        for path in (arguments.rtl, TESTBENCH, RESET_TEST):
            require_file(path)
        progress(f"logic bench on {arguments.rtl}")
        failures = run_testbench(arguments.rtl, arguments.build)
        unknown_outputs = run_reset_test(arguments.rtl, arguments.build)
    except BenchError as error:
        progress(f"logic bench error: {error}")
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
