#!/usr/bin/env python3
"""Stack operating point: d1, stack current and the headroom of M1 and M2."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import transient  # noqa: E402
from measure.bench import emit, environment_value, run_dir  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.spicedata import read_transient  # noqa: E402
from tools import gmid  # noqa: E402

NAMES = ["stack", "v(rfin,vss)", "v(xdut.vb1,vss)", "v(xdut.d1,vss)", "v(xdut.s2,vss)",
         "v(xdut.vb2,vss)", "v(xdut.d2,vss)", "v(xdut.vdda,vss)"]
WINDOW = 100e-9
LENGTH_UM = 0.15
SETTLED = 2e-3


def vdsat_at(corner, vgs, name):
    """Vdsat of nfet_01v8 at L = 0.15 um and this VGS, from the project's gm/ID table."""
    table = gmid.read_table(gmid.table_path("nfet", corner, LENGTH_UM, 0.0))
    grid = table["vgs"]
    if not grid[0] <= vgs <= grid[-1]:
        raise MeasureError(f"{name}: VGS {vgs:.3f} V is off the table ({grid[0]} to {grid[-1]} V)")
    for row in range(len(grid) - 1):
        if grid[row] <= vgs <= grid[row + 1]:
            fraction = (vgs - grid[row]) / (grid[row + 1] - grid[row])
            low, high = table["vdsat"][row], table["vdsat"][row + 1]
            return low + fraction * (high - low)
    raise MeasureError(f"{name}: VGS {vgs:.3f} V not bracketed in the table")


def main():
    # read Vdsat from the table of this corner's process and temperature
    corner = gmid.corner_of(environment_value("SIGNOFF_PROCESS"),
                            float(environment_value("SIGNOFF_TEMP")))
    data = read_transient(run_dir() / "oppoint.dat", NAMES)
    t = data.scale
    start = t[-1] - WINDOW

    # average each level over the last 100 ns
    level = {name: transient.average(t, data[name], start, name=name) for name in NAMES}
    s1, g1 = level["v(rfin,vss)"], level["v(xdut.vb1,vss)"]
    d1, s2, g2 = level["v(xdut.d1,vss)"], level["v(xdut.s2,vss)"], level["v(xdut.vb2,vss)"]
    d2, vdda = level["v(xdut.d2,vss)"], level["v(xdut.vdda,vss)"]

    # check that the levels have settled
    middle = 0.5 * (start + t[-1])
    for name in NAMES[1:]:
        moved = (transient.average(t, data[name], middle, name=name)
                 - transient.average(t, data[name], start, middle, name=name))
        if abs(moved) > SETTLED:
            raise MeasureError(f"{name} still moves by {1e3 * moved:.1f} mV in the last 100 ns")

    # M1 and M2 gates carry no DC current, so g1 is vb1 and g2 is vb2
    vdsat1 = vdsat_at(corner, g1 - s1, "M1")
    vdsat2 = vdsat_at(corner, g2 - s2, "M2")

    emit("stack_ma", 1e3 * level["stack"])
    emit("s1_v", s1)
    emit("d1_v", d1)
    emit("s2_v", s2)
    emit("g2_v", g2)
    emit("d2_v", d2)
    emit("vdda_v", vdda)
    emit("m1_vdsat_mv", 1e3 * vdsat1)
    emit("m2_vdsat_mv", 1e3 * vdsat2)
    emit("m1_margin_mv", 1e3 * (d1 - s1 - vdsat1))
    emit("m2_margin_mv", 1e3 * (d2 - s2 - vdsat2))
    emit("g2_headroom_mv", 1e3 * (vdda - g2))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, gmid.GmidError) as error:
        print(f"oppoint error: {error}", file=sys.stderr)
        sys.exit(1)
