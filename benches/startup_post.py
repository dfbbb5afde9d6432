#!/usr/bin/env python3
"""Start-up time, stack current, ready and quiet output from the startup deck."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import transient  # noqa: E402
from measure.bench import emit, run_dir  # noqa: E402
from measure.spicedata import read_transient  # noqa: E402

NAMES = ["stack_enable", "stack_ramp", "v(en_enable)", "v(vdd_pkg_ramp)",
         "v(rfout_enable,vss_enable)", "v(rfout_ramp,vss_ramp)", "v(ready_n_enable)", "v(ready_n_ramp)"]
CASES = ["enable", "ramp"]
SETTLE_TOLERANCE = 0.05
FINE_TOLERANCE = 0.01
RAMP_END_FRACTION = 0.999
QUIET_WINDOW = 200e-9
QUIET_STEP = 20e-12


def main():
    data = read_transient(run_dir() / "startup.dat", NAMES)
    t = data.scale
    vdd = float(data["v(vdd_pkg_ramp)"][-1])
    quiet_start = t[-1] - QUIET_WINDOW

    # find the EN edge at half swing and the end of the supply ramp
    enable_edge = transient.crossing(t, data["v(en_enable)"], vdd / 2, rising=True, name="EN")
    ramp_end = transient.crossing(t, data["v(vdd_pkg_ramp)"], RAMP_END_FRACTION * vdd,
                                  rising=True, name="VDD_PKG")
    reference = {"enable": enable_edge, "ramp": ramp_end}
    origin = {"enable": enable_edge, "ramp": t[0]}

    settle, stack, quiet = {}, {}, {}
    for case in CASES:
        current = data[f"stack_{case}"]
        output = data[f"v(rfout_{case},vss_{case})"]
        start = reference[case]

        # average the final current, then time the settling to it
        final = transient.average(t, current, quiet_start, name=f"stack_{case}")
        stack[case] = 1e3 * final
        settle[case] = 1e9 * transient.settle_time(t, current, start, final, SETTLE_TOLERANCE)
        fine = 1e9 * transient.settle_time(t, current, start, final, FINE_TOLERANCE)
        emit(f"stack_{case}_ma", stack[case])
        emit(f"settle_{case}_ns", settle[case])
        emit(f"settle_1pct_{case}_ns", fine)

        # time ready, read at half the supply as the logic reads it
        ready = transient.held_below_from(t, data[f"v(ready_n_{case})"], vdd / 2,
                                          name=f"ready_n_{case}")
        at_ready = transient.value_at(t, current, ready, name=f"stack_{case}")
        emit(f"ready_{case}_ns", 1e9 * (ready - origin[case]))
        emit(f"ready_{case}_stack_pct", 100 * at_ready / final)
        if case == "ramp":
            emit("ready_ramp_supply_v",
                 transient.value_at(t, data["v(vdd_pkg_ramp)"], ready, name="VDD_PKG"))

        # measure the output ripple with no input
        swing = transient.peak_to_peak(t, output, quiet_start, max_step=QUIET_STEP,
                                       name=f"rfout_{case}")
        quiet[case] = transient.dbv(swing)
        emit(f"quiet_{case}_dbv", quiet[case])

    # report the worse case
    emit("settle_ns", transient.worst_case(settle, "max")[1])
    emit("stack_ma", transient.worst_case(stack, "min")[1])
    emit("quiet_dbv", transient.worst_case(quiet, "max")[1])


if __name__ == "__main__":
    main()
