#!/usr/bin/env python3
"""Floating nets of the extracted core"""

import os
import re
import sys
from pathlib import Path

CELL = "lna_core"


def fail(message):
    print(f"floating_nets: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def read_lines(path, seen):
    """Lines of a netlist with its .include and .lib files read in place."""
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match:
            included = Path(match.group(1))
            if not included.is_absolute():
                included = path.parent / included
            lines.extend(read_lines(included, seen))
        else:
            lines.append(line)
    return lines


def cell_body(lines, cell):
    """Element lines of one subcircuit, or None if it is not there."""
    body, inside, found = [], False, 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, found = True, found + 1
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if found > 1:
        fail(f"{cell} is defined {found} times")
    if inside:
        fail(f"{cell} has no .ends")
    return body if found else None


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        fail("SIGNOFF_NETLIST is not set")
    print(f"reading {netlist}", flush=True)
    lines = read_lines(Path(netlist), set())

    # find the core and its devices
    body = cell_body(lines, CELL)
    if body is None:
        fail(f"no subcircuit {CELL} in {netlist}")
    elements = [line for line in body if line.strip() and line.strip()[0] not in "*+"]
    transistors = [line for line in elements if line.strip()[0] in "xXmM"]
    if not transistors:
        fail(f"{CELL} holds no devices, so it is not the extracted core")

    # count Magic's resistors to ground on floating nets
    floating = []
    for line in elements:
        words = line.split()
        if words[0].lower().startswith("rfloat"):
            if len(words) < 4:
                fail(f"cannot parse '{line.strip()}'")
            floating.append(words[1])
    print(f"{CELL}: {len(elements)} elements, {len(floating)} floating nets", flush=True)
    for net in floating:
        print(f"floating net: {net}", flush=True)
    print(f"floating_nets = {len(floating)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
