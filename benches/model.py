#!/usr/bin/env python3
"""Model bench: fit the two-tank model to the transistors, then simulate it."""

import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import checks, modelfit, tone, vamodel  # noqa: E402
from measure.bench import (CODES, F_CENTER, emit, environment_value, project_root,  # noqa: E402
                           read_codes, run_dir, run_ngspice, write_params)
from measure.spicedata import read_transient, read_wrdata  # noqa: E402

F_START = 1.0e9
F_STOP = 6.0e9
POINTS = 201
LEVELS_DBM = (-40.0, -35.0, -30.0, -27.0, -24.0)
# The shunt takes the first stage's gain down by about 13 dB, so the levels go
# up to -5 dBm for its cubic to show. benches/model_lg.sp runs exactly four.
LG_LEVELS_DBM = (-30.0, -15.0, -10.0, -5.0)
# With the shunt in, the tone at d1 settles within 0.01 dB by 5 ns at every
# corner, so the low-gain transients stop at 12 ns to save CPU time.
LG_SETTLE = 5e-9
LG_STOP = 12e-9
STEP = 10e-12
STOP = 30e-9
SETTLE = 12e-9
PROBES = ["v(xdut.d1,vss)", "v(rfout,vss)"]


def main():
    folder = run_dir()
    root = project_root()
    corner = [environment_value("SIGNOFF_HEADER"), environment_value("SIGNOFF_NETLIST")]

    # sweep every code, d1 and the output
    print("model: AC sweep of every code", file=sys.stderr, flush=True)
    sweep = {"points": POINTS, "f_start": f"{F_START:g}", "f_stop": f"{F_STOP:g}"}
    write_params(folder, "model_params.sp", corner, sweep, control=sweep)
    run_ngspice(root / "benches" / "model_ac.sp", folder / "model_ac.log", folder)
    sweeps = read_codes(folder, "ac", PROBES, PROBES)
    freq = sweeps[0].scale
    d1 = [sweep[PROBES[0]] for sweep in sweeps]
    out = [sweep[PROBES[1]] for sweep in sweeps]
    s21 = [2 * v for v in out]
    at_center = int(np.argmin(abs(freq - F_CENTER)))
    best = int(np.argmax([abs(s[at_center]) for s in s21]))

    # drive the peak code at several levels
    print(f"model: 2.44 GHz transients at code {best}", file=sys.stderr, flush=True)
    amplitudes = [tone.emf_from_dbm(dbm) for dbm in LEVELS_DBM]
    levels = {f"emf{level}": f"{a:.6g}" for level, a in enumerate(amplitudes)}
    levels.update(step=f"{STEP:g}", stop=f"{STOP:g}")
    write_params(folder, "model_params.sp", corner, dict(levels, code=best), control=levels)
    run_ngspice(root / "benches" / "model_tran.sp", folder / "model_tran.log", folder)
    d1_levels, out_levels = [], []
    for level in range(len(amplitudes)):
        data = read_transient(folder / f"tran_{level}.dat", PROBES)
        d1_levels.append(tone.tone_amplitude(data.scale, data[PROBES[0]], F_CENTER,
                                             SETTLE).amplitude_v)
        out_levels.append(tone.tone_amplitude(data.scale, data[PROBES[1]], F_CENTER,
                                              SETTLE).amplitude_v)

    # sweep and drive the same code in low gain
    print(f"model: low gain at code {best}, AC sweep and 2.44 GHz transients",
          file=sys.stderr, flush=True)
    lg_amplitudes = [tone.emf_from_dbm(dbm) for dbm in LG_LEVELS_DBM]
    lg_values = {f"emf{level}": f"{a:.6g}" for level, a in enumerate(lg_amplitudes)}
    lg_values.update(sweep, step=f"{STEP:g}", stop=f"{LG_STOP:g}")
    write_params(folder, "model_params.sp", corner, dict(lg_values, code=best, lg=1),
                 control=lg_values)
    run_ngspice(root / "benches" / "model_lg.sp", folder / "model_lg.log", folder)
    lg_sweep = read_wrdata(folder / "ac_lg.dat", PROBES, PROBES, single_scale=True)
    checks.same_grid("low-gain sweep", lg_sweep.scale, "high-gain sweep", freq)
    lg_d1, lg_out = lg_sweep[PROBES[0]], lg_sweep[PROBES[1]]
    lg_d1_levels = []
    for level in range(len(lg_amplitudes)):
        data = read_transient(folder / f"tran_lg_{level}.dat", PROBES)
        lg_d1_levels.append(tone.tone_amplitude(data.scale, data[PROBES[0]], F_CENTER,
                                                LG_SETTLE).amplitude_v)

    # fit both stages, the shared load tank, then the cubic terms
    print("model: fit", file=sys.stderr, flush=True)
    stage1 = modelfit.fit_tank(freq, d1[best], what="stage 1 (EMF to d1)")
    stage2 = modelfit.fit_stage2(freq, [o / v for o, v in zip(out, d1)])
    cubic1 = modelfit.fit_cubic(amplitudes, d1_levels)
    cubic2 = modelfit.fit_cubic(d1_levels, out_levels)
    stage1_lg, cubic1_lg = modelfit.fit_low_gain(freq, lg_d1, lg_amplitudes, lg_d1_levels, stage1)

    # simulate the model at every code
    print("model: Verilog-A model in ngspice", file=sys.stderr, flush=True)
    osdi = vamodel.compile_model(root / "model" / "lna.va", folder)
    params = modelfit.model_parameters(stage1, cubic1, stage2, cubic2, best, stage1_lg, cubic1_lg)
    model = vamodel.model_s21(osdi, params, CODES, freq, folder)
    linearity = vamodel.model_iip3_p1db(osdi, params, best, folder)
    lg_model = vamodel.model_s21(osdi, params, [best], freq, folder, mode=1)[best]
    lg_linearity = vamodel.model_iip3_p1db(osdi, params, best, folder, mode=1)

    # compare peak gains at the calibrated code, where stage 1 was fitted
    transistor_peaks = [modelfit.peak_db(freq, s) for s in s21]
    model_peaks = [modelfit.peak_db(freq, model[code]) for code in CODES]
    errors = [m - t for m, t in zip(model_peaks, transistor_peaks)]
    lg_transistor_peak = modelfit.peak_db(freq, 2 * lg_out)
    lg_model_peak = modelfit.peak_db(freq, lg_model)

    # see whether the shunt moves stage 2, which the two modes share
    lg_stage2_change = (modelfit.peak_db(freq, lg_out / lg_d1)
                        - modelfit.peak_db(freq, out[best] / d1[best]))

    # keep the high-gain responses and the parameters
    write_table(folder / "model_s21.csv", freq, s21, model)
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")

    # report
    emit("k1", stage1.k)
    emit("f01_ghz", stage1.f0 / 1e9)
    emit("q1", stage1.q)
    emit("c31_per_v2", cubic1.c3)
    emit("k2", stage2.k)
    emit("q2", stage2.q)
    emit("k2_tilt", stage2.k_tilt)
    emit("q2_tilt", stage2.q_tilt)
    emit("c32_per_v2", cubic2.c3)
    for code, centre in enumerate(stage2.f0):
        emit(f"f02_code{code}_ghz", centre / 1e9)
    emit("stage1_residual_db", stage1.residual_db)
    emit("stage2_residual_db", stage2.residual_db)
    emit("cubic1_residual_db", cubic1.residual_db)
    emit("cubic2_residual_db", cubic2.residual_db)
    emit("fit_code", best)
    emit("transistor_peak_s21_db", transistor_peaks[best])
    emit("peak_s21_db", model_peaks[best])
    emit("peak_error_db", abs(errors[best]))
    emit("worst_code_error_db", max(errors, key=abs))
    emit("all_codes_peak_error_db", max(model_peaks) - max(transistor_peaks))
    emit("iip3_dbm", linearity.iip3_dbm)
    emit("p1db_dbm", linearity.p1db_dbm)
    emit("lg_k1", stage1_lg.k)
    emit("lg_f01_ghz", stage1_lg.f0 / 1e9)
    emit("lg_q1", stage1_lg.q)
    emit("lg_c31_per_v2", cubic1_lg.c3)
    emit("lg_stage1_residual_db", stage1_lg.residual_db)
    emit("lg_cubic1_residual_db", cubic1_lg.residual_db)
    emit("lg_stage2_change_db", lg_stage2_change)
    emit("lg_transistor_peak_s21_db", lg_transistor_peak)
    emit("lg_peak_s21_db", lg_model_peak)
    emit("lg_peak_error_db", abs(lg_model_peak - lg_transistor_peak))
    emit("lg_iip3_dbm", lg_linearity.iip3_dbm)
    emit("lg_p1db_dbm", lg_linearity.p1db_dbm)
    emit("ngspice_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


def write_table(path, freq, transistors, model):
    """S21 of every code from the transistors and the model, for the datasheet's plot."""
    with open(path, "w") as handle:
        handle.write("freq_hz,code,s21_db_transistors,s21_db_model\n")
        for code in CODES:
            for f, t, m in zip(freq, transistors[code], model[code]):
                handle.write(f"{f:.6g},{code},{20 * math.log10(abs(t)):.4f},"
                             f"{20 * math.log10(abs(m)):.4f}\n")


if __name__ == "__main__":
    main()
