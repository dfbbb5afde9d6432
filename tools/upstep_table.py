#!/usr/bin/env python3
# Supply-step residues over the corners

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import threshold  # noqa: E402
from measure.bench import CODES  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

FIELDS = ["code", "lead_ns", "direction", "residue_mv"]


def read_steps(path, corner):
    """Rows of one corner's steps.csv as (corner, code, lead_ns, direction, residue_mv)."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the {corner} run fail?)")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise MeasureError(f"{path}: columns {reader.fieldnames}, expected {FIELDS}")
        records = []
        for lineno, row in enumerate(reader, start=2):
            try:
                records.append((corner, int(row["code"]), float(row["lead_ns"]),
                                row["direction"], float(row["residue_mv"])))
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{lineno}: unreadable row {row}") from None
    codes = {record[1] for record in records}
    if codes != set(CODES):
        raise MeasureError(f"{path}: codes {sorted(codes)}, expected every code 0..15")
    return records


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: upstep_table.py RUN_FOLDER CORNER,CORNER,...")
    folder = Path(sys.argv[1])
    corners = sys.argv[2].split(",")
    try:
        records = []
        for corner in corners:
            print(f"reading {corner}", file=sys.stderr, flush=True)
            records += read_steps(folder / "spec" / "upstep" / corner / "steps.csv", corner)
        table = threshold.worst_per_case(records)
    except MeasureError as error:
        sys.exit(f"upstep_table: {error}")

    # worst of each code, lead and direction over the corners
    leads = sorted({case[1] for case in table})
    print("Residue at the strobe (mV), worst over " + ", ".join(corners))
    print("| code | " + " | ".join(f"{direction} {lead:g} ns" for direction in ("up", "down")
                                    for lead in leads) + " |")
    print("|---" * (1 + 2 * len(leads)) + "|")
    for code in CODES:
        cells = [f"{table[(code, lead, direction)][1]:+.2f} ({table[(code, lead, direction)][0]})"
                 for direction in ("up", "down") for lead in leads]
        print(f"| {code} | " + " | ".join(cells) + " |")

    # worst of each code and direction over the leads and corners
    print()
    print("| code | up (mV) | lead, corner | down (mV) | lead, corner |")
    print("|---|---|---|---|---|")
    for code in CODES:
        cells = []
        for direction in ("up", "down"):
            case, value = threshold.worst_residue(
                {case: entry[1] for case, entry in table.items()
                 if case[0] == code and case[2] == direction})
            cells += [f"{value:+.2f}", f"{case[1]:g} ns, {table[case][0]}"]
        print(f"| {code} | " + " | ".join(cells) + " |")

    # worst of each direction, and where
    print()
    for direction in ("up", "down"):
        (code, lead, _), value = threshold.worst_residue(
            {case: entry[1] for case, entry in table.items() if case[2] == direction})
        corner = table[(code, lead, direction)][0]
        print(f"worst {direction}: {value:+.2f} mV at code {code}, lead {lead:g} ns, {corner}")


if __name__ == "__main__":
    main()
