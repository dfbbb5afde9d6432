#!/usr/bin/env python3
"""Receive power from the package supply, from the power deck's transient."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import transient  # noqa: E402
from measure.bench import emit, run_dir  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.spicedata import read_transient  # noqa: E402

NAMES = ["v(vdd_pkg)", "supply_current"]
WINDOW = 400e-9
MAX_DRIFT = 0.01


def main():
    data = read_transient(run_dir() / "power.dat", NAMES)
    t = data.scale
    voltage = data["v(vdd_pkg)"]
    current = data["supply_current"]
    start = t[-1] - WINDOW

    # average over the window and check its drift between halves
    power = transient.supply_power(t, voltage, current, start)
    drift = transient.drift(t, -voltage * current, start, name="supply power")
    emit("rx_ma", -1e3 * transient.average(t, current, start, name="supply current"))
    emit("rx_drift_pct", 100 * drift)
    if abs(drift) > MAX_DRIFT:
        raise MeasureError(f"supply power drifts by {100 * drift:.3g}% over the window: "
                           f"not settled")
    emit("rx_mw", 1e3 * power)


if __name__ == "__main__":
    main()
