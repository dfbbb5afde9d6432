#!/usr/bin/env python3
"""S21, S11, K and |delta| from the sparam deck's per-code AC files."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import sparam, window  # noqa: E402
from measure.bench import BAND, F_CENTER, emit, read_codes, run_dir  # noqa: E402

PORTS = ["v(rfin)", "v(rfout,vss)"]


def main():
    folder = run_dir()
    band = read_codes(folder, "band", PORTS, PORTS)
    fwd = read_codes(folder, "fwd", PORTS, PORTS)
    rev = read_codes(folder, "rev", PORTS, PORTS)

    # in-band figures of each code, port 1 driven
    s21, s11 = [], []
    for data in band:
        sp = sparam.sparams_from_port_voltages(data.scale, data["v(rfin)"], data["v(rfout,vss)"],
                                               data["v(rfin)"], data["v(rfout,vss)"])
        s21.append(sparam.s21_db_at(sp, F_CENTER))
        s11.append(sparam.s11_db_worst(sp, *BAND))
    for code, value in enumerate(s21):
        emit(f"s21_code{code}_db", value)

    # best code and its distance from the nearer end of the trim range
    peak = max(range(len(s21)), key=lambda code: s21[code])
    emit("peak_code", peak)
    emit("peak_code_margin", min(peak, len(s21) - 1 - peak))

    # figures at the calibrated code
    emit("s21_db", window.figure_over_window(s21, s21, "min").worst)
    emit("s11_db", window.figure_over_window(s21, s11, "max").worst)

    # stability over every code
    k_values, delta_values = [], []
    for forward, reverse in zip(fwd, rev):
        sp = sparam.sparams_from_port_voltages(forward.scale, forward["v(rfin)"],
                                               forward["v(rfout,vss)"], reverse["v(rfin)"],
                                               reverse["v(rfout,vss)"])
        k_values.append(sparam.k_min(sp, 1e8, 1e10))
        delta_values.append(sparam.delta_max(sp, 1e8, 1e10))
    emit("k_min", min(k_values))
    emit("delta_max", max(delta_values))


if __name__ == "__main__":
    main()
