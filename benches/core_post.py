#!/usr/bin/env python3
"""Core S21 at the calibrated code"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import sparam, window  # noqa: E402
from measure.bench import F_CENTER, emit, read_codes, run_dir  # noqa: E402

PORTS = ["v(rfin)", "v(rfout,vss)"]


def main():
    folder = run_dir()
    print(f"reading the core's per-code sweeps in {folder}", flush=True)
    band = read_codes(folder, "band", PORTS, PORTS)

    # S21 of each code at the centre
    s21 = []
    for data in band:
        sp = sparam.sparams_from_port_voltages(data.scale, data["v(rfin)"], data["v(rfout,vss)"],
                                               data["v(rfin)"], data["v(rfout,vss)"])
        s21.append(sparam.s21_db_at(sp, F_CENTER))
    for code, value in enumerate(s21):
        emit(f"s21_code{code}_db", value)

    # worst code inside the calibrated window
    result = window.figure_over_window(s21, s21, "min")
    emit("s21_db", result.worst)
    emit("s21_code", result.worst_code)


if __name__ == "__main__":
    main()
