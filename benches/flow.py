#!/usr/bin/env python3
"""Calibration logic through the stock flow."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
CORES = 2
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def say(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def environment_folder(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"${name} is not set to a folder")
    return Path(value)


def run_stage(flow_home, stage):
    log = WORK / f"make_{stage}.log"
    # Run make from the work folder rather than with -C, because the final
    # extraction writes a scratch file into the working folder.
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", stage]
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT)
    say(f"{stage} took {time.monotonic() - start:.0f} s")
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{stage} failed with exit code {result.returncode}, see {log}")


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def check_derate(sdc_path):
    text = read_file(sdc_path)
    for edge, value in (("-early", 0.95), ("-late", 1.05)):
        found = [float(match.group(1)) for line in text.splitlines()
                 if line.startswith("set_timing_derate") and edge in line.split()
                 for match in [re.search(rf"\s({NUMBER})(?:\s|$)", line)] if match]
        if not found or any(abs(number - value) > 1e-6 for number in found):
            raise FlowError(f"{sdc_path.name} does not keep a {edge} derate of {value}")


def corner_slacks(report_path):
    text = read_file(report_path)
    figures = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_{corner}_ns"
            match = re.search(rf"^{name} = ({NUMBER})$", text, re.MULTILINE)
            if not match:
                raise FlowError(f"no {name} in {report_path.name}")
            slack = float(match.group(1))
            # An unconstrained corner reports an infinite slack
            if abs(slack) >= 1e6:
                raise FlowError(f"{name} = {match.group(1)}: nothing is timed")
            figures[f"{check}_{corner}_ns"] = slack
    return figures


def route_violations(metrics_path):
    metrics = json.loads(read_file(metrics_path))
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"no {key} in {metrics_path.name}")
    return int(metrics[key])


def main():
    flow_home = environment_folder("FLOW_HOME")
    environment_folder("PDK_ROOT")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")

    # Start from an empty work folder
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # Run the flow
    start = time.monotonic()
    for stage in STAGES:
        say(f"running {stage}")
        run_stage(flow_home, stage)
    say(f"flow finished in {time.monotonic() - start:.0f} s")

    # Read the final reports
    design = Path("sky130hd") / "cal_fsm" / "base"
    results = WORK / "results" / design
    reports = WORK / "reports" / design
    logs = WORK / "logs" / design
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"missing result {name}")
    check_derate(results / "6_final.sdc")
    figures = corner_slacks(reports / "6_corner_slack.rpt")
    violations = route_violations(logs / "5_2_route.json")

    for corner in CORNERS:
        print(f"setup_{corner}_ns = {figures[f'setup_{corner}_ns']:.4f}")
        print(f"hold_{corner}_ns = {figures[f'hold_{corner}_ns']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
