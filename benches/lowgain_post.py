#!/usr/bin/env python3
"""Low-gain figures at the calibrated code, from the lowgain deck's files."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import noise, sparam, window  # noqa: E402
from measure.bench import BAND, CODES, F_CENTER, emit, read_codes, run_dir  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

PORTS = ["v(rfin)", "v(rfout,vss)"]
OUTPUT = "v(rfout,vss)"


def s21_at_center(data):
    sp = sparam.sparams_from_port_voltages(data.scale, data["v(rfin)"], data[OUTPUT],
                                           data["v(rfin)"], data[OUTPUT])
    return sparam.s21_db_at(sp, F_CENTER), sp


def main():
    folder = run_dir()
    corner_temp = os.environ.get("SIGNOFF_TEMP")
    if corner_temp is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    high = read_codes(folder, "high", PORTS, PORTS)
    band = read_codes(folder, "band", PORTS, PORTS)
    fwd = read_codes(folder, "fwd", PORTS, PORTS)
    rev = read_codes(folder, "rev", PORTS, PORTS)
    supply = read_codes(folder, "supply", [OUTPUT, "v(vdd_pkg)"], [OUTPUT, "v(vdd_pkg)"])

    # gain of both modes and the step, code by code
    s21_high, s21_low, s11_low = [], [], []
    for code, (hi, lo) in enumerate(zip(high, band)):
        s21_high.append(s21_at_center(hi)[0])
        value, sp = s21_at_center(lo)
        s21_low.append(value)
        s11_low.append(sparam.s11_db_worst(sp, *BAND))
        emit(f"step_code{code}_db", s21_high[-1] - s21_low[-1])
    step = [h - l for h, l in zip(s21_high, s21_low)]

    # supply rejection in low gain, least over the band
    rejection = [sparam.supply_rejection_db(lo.scale, lo[OUTPUT], sup.scale, sup[OUTPUT],
                                            sup["v(vdd_pkg)"], *BAND)
                 for lo, sup in zip(band, supply)]

    # noise figure in low gain at 2.44 GHz
    ports, source_k = noise.deck_source(folder, float(corner_temp))
    nf = [noise.code_noise_figure(folder, code, ports, source_k, lo[OUTPUT], lo.scale, "rfin",
                                  "rfout,vss").nf_db_at(F_CENTER)
          for code, lo in zip(CODES, band)]

    # stability in low gain over every code
    k_values, delta_values = [], []
    for forward, reverse in zip(fwd, rev):
        sp = sparam.sparams_from_port_voltages(forward.scale, forward["v(rfin)"], forward[OUTPUT],
                                               reverse["v(rfin)"], reverse[OUTPUT])
        k_values.append(sparam.k_min(sp, 1e8, 1e10))
        delta_values.append(sparam.delta_max(sp, 1e8, 1e10))

    # figures over the high-gain calibrated window, where the search leaves the code
    peak = int(np.argmax(s21_high))
    emit("peak_code", peak)
    emit("step_min_db", window.figure_over_window(s21_high, step, "min").worst)
    emit("step_max_db", window.figure_over_window(s21_high, step, "max").worst)
    emit("s21_db", window.figure_over_window(s21_high, s21_low, "min").worst)
    emit("s11_db", window.figure_over_window(s21_high, s11_low, "max").worst)
    emit("nf_db", window.figure_over_window(s21_high, nf, "max").worst)
    emit("rejection_db", window.figure_over_window(s21_high, rejection, "min").worst)
    emit("k_min", min(k_values))
    emit("delta_max", max(delta_values))


if __name__ == "__main__":
    main()
