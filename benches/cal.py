#!/usr/bin/env python3
"""Calibration run: the whole circuit and its logic in transient, then AC of every code."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import calloss, tone, transient  # noqa: E402
from measure.bench import (CODES, F_CENTER, ac_s21_of_codes, emit, environment_value,  # noqa: E402
                           project_root, run_dir, run_ngspice, write_params)
from measure.errors import MeasureError  # noqa: E402
from measure.spicedata import read_log_values, read_transient  # noqa: E402

TONE_DBM = -25.0
SETTLE_AFTER_DONE = 20e-9
SIGNALS = ["v(en)", "v(done)", "v(strobe)", "v(step)", "v(vdd_pkg)", "v(rfout,vss)", "v(code3)",
           "v(code2)", "v(code1)", "v(code0)", "v(xdut.vdet,vss)", "v(xdut.xcmp.vhold,vss)",
           "v(lg_core)"]
DRAW = ["draw_cmp_vdet", "draw_cmp_hold", "draw_inv"]
STEP_LEAD_MAX = 10e-9


def code_at(data, index, vdd):
    bits = [data[f"v(code{bit})"][index] > vdd / 2 for bit in (3, 2, 1, 0)]
    return int(sum(1 << (3 - position) for position, bit in enumerate(bits) if bit))


def strobe_levels(t, strobe, vdet, vdd):
    """Detector level at each rising strobe edge."""
    return [float(np.interp(edge, t, vdet)) for edge in transient.rising_edges(t, strobe, vdd / 2, name="strobe")]


def main():
    folder = run_dir()
    root = project_root()
    vdd = float(environment_value("SIGNOFF_VDD"))
    tone_dbm = float(os.environ.get("SIGNOFF_TONE_DBM", TONE_DBM))
    corner = [environment_value("SIGNOFF_HEADER"), environment_value("SIGNOFF_NETLIST")]
    library = root / "build" / "cal_cosim.so"
    if not library.is_file():
        raise MeasureError("build/cal_cosim.so is missing: run make first")

    # sweep every code in AC
    print("cal: AC sweep of every code", file=sys.stderr, flush=True)
    s21 = ac_s21_of_codes(root, folder, corner, "cal_ac.log")
    peak = int(np.argmax(s21))

    # run the whole circuit, same sample, step before the peak code's strobe
    print(f"cal: transient of the whole circuit, supply step at code {peak}", file=sys.stderr,
          flush=True)
    write_params(folder, "cal_params.sp", corner,
                 {"tone_emf": f"{tone.emf_from_dbm(tone_dbm):.6g}", "peak_code": peak})
    link = folder / "cal_cosim.so"
    if not link.exists():
        link.symlink_to(library)
    run_ngspice(root / "benches" / "cal_tran.sp", folder / "cal_tran.log", folder)
    data = read_transient(folder / "cal_tran.dat", SIGNALS)
    t = data.scale
    draw_tran = read_log_values(folder / "draw_tran.txt", DRAW)
    draw_ac = read_log_values(folder / "draw_ac.txt", DRAW)
    for name in DRAW:
        if draw_tran[name] != draw_ac[name]:
            raise MeasureError(f"{name}: the AC deck drew {draw_ac[name]!r}, the transient "
                               f"{draw_tran[name]!r}: not the same mismatch sample")

    # decide what the logic did
    t_enable = calloss.enable_edge_time(t, data["v(en)"], vdd)
    # Check lg_core from enable on only, because the bridge gives an unknown
    # level at mid-supply until the logic's first evaluation.
    if float(np.max(data["v(lg_core)"][t >= t_enable])) > vdd / 2:
        raise MeasureError("lg_core rose with LG held low, so the run was not at high gain")
    done_us = calloss.done_time_us(t, data["v(done)"], t_enable, vdd)
    chosen = code_at(data, -1, vdd)
    levels = strobe_levels(t, data["v(strobe)"], data["v(xdut.vdet,vss)"], vdd)
    if len(levels) != len(CODES):
        raise MeasureError(f"{len(levels)} strobes seen, expected one for each of {len(CODES)} codes")
    lead = calloss.step_lead(t, data["v(step)"], data["v(strobe)"], vdd, peak, STEP_LEAD_MAX)
    gain = tone.tone_gain_db(t, data["v(rfout,vss)"], F_CENTER,
                             t_enable + done_us * 1e-6 + SETTLE_AFTER_DONE, tone_dbm)

    # report
    emit("done_us", done_us)
    emit("code", chosen)
    emit("peak_code", peak)
    emit("loss_db", calloss.cal_loss_db(s21, chosen))
    emit("tone_gain_db", gain)
    emit("tone_dbm", tone_dbm)
    emit("step_lead_ns", 1e9 * lead)
    emit("supply_min_v", float(np.min(data["v(vdd_pkg)"])))
    emit("cmp_draw_mv", 1e3 * (draw_tran["draw_cmp_vdet"] - draw_tran["draw_cmp_hold"]))
    for code, (level, value) in enumerate(zip(levels, s21)):
        emit(f"vdet_code{code}_mv", 1e3 * level)
        emit(f"s21_code{code}_db", value)
    emit("hold_final_mv", 1e3 * float(data["v(xdut.xcmp.vhold,vss)"][-1]))
    emit("ngspice_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


if __name__ == "__main__":
    main()
