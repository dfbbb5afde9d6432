#!/usr/bin/env python3
"""Intermodulation, compression and mode switching of the whole circuit"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import intercept, tone, transient  # noqa: E402
from measure.bench import (ac_s21_of_codes, emit, environment_value, project_root,  # noqa: E402
                           run_dir, run_ngspice, write_params)
from measure.spicedata import read_wrdata  # noqa: E402

OUTPUT = "v(rfout,vss)"
TONES = (2.44e9, 2.45e9)
COMMON_PERIOD = 100e-9
STEP = 25e-12
SETTLE = 10e-9
TONE_WINDOW = 5e-9
# per-tone levels (dBm), 3 dB apart, below each mode's compression
TWO_TONE_DBM = {"high": (-42.0, -39.0, -36.0, -33.0), "low": (-30.0, -27.0, -24.0, -21.0)}
# single-tone levels (dBm), the lowest at least 15 dB below compression
TONE_DBM = {"high": tuple(-45.0 + 3.0 * index for index in range(10)),
            "low": tuple(-30.0 + 3.0 * index for index in range(10))}
MODES = {"high": 0, "low": 1}
# switching: a tone well inside both modes' linear range, LG up and down
SWITCH_DBM = -30.0
LG_ON = 10e-9
LG_OFF = 55e-9
SWITCH_STOP = 100e-9
FINAL_WINDOW = 10e-9
SETTLE_DB = 0.5


def log(message):
    print(f"intermod: {message}", file=sys.stderr, flush=True)


def run_levels(root, folder, corner, code, mode, levels, window, name):
    """Run the deck benches/NAME_tran.sp at each level's EMF, keeping the record
    from just before SETTLE to the end of the window."""
    params = {f"emf{index}": f"{tone.emf_from_dbm(level):.6g}" for index, level in enumerate(levels)}
    params.update(code=code, lg=MODES[mode], step=f"{STEP:g}", start=f"{SETTLE - 2 * STEP:.9g}",
                  stop=f"{SETTLE + window:.9g}")
    control = [key for key in params if key not in ("code", "lg")]
    write_params(folder, f"{name}_params.sp", corner, params, control=control)
    run_ngspice(root / "benches" / f"{name}_tran.sp", folder / f"{name}_{mode}.log", folder)


def two_tone(root, folder, corner, code, mode):
    """Fundamental and IM3 powers of both sides at each level, in dBm into the load."""
    levels = TWO_TONE_DBM[mode]
    run_levels(root, folder, corner, code, mode, levels, COMMON_PERIOD * (1 + 1e-4), "intermod")
    fundamentals, products = ([], []), ([], [])
    for index in range(len(levels)):
        path = folder / f"two_tone_{index}.dat"
        data = read_wrdata(path, [OUTPUT], single_scale=True)
        result = tone.two_tone_products(data.scale, data[OUTPUT], *TONES, SETTLE, COMMON_PERIOD)
        for side in range(2):
            fundamentals[side].append(tone.dbm_from_peak(result.fundamental_v[side]))
            products[side].append(tone.dbm_from_peak(result.product_v[side]))
        path.rename(folder / f"two_tone_{mode}_{index}.dat")
    for index, level in enumerate(levels):
        log(f"{mode} gain, {level:g} dBm a tone: fundamentals "
            f"{fundamentals[0][index]:.2f} {fundamentals[1][index]:.2f} dBm, IM3 "
            f"{products[0][index]:.2f} {products[1][index]:.2f} dBm")
    rows = [(mode, "two_tone", level, fundamentals[0][index], fundamentals[1][index],
             products[0][index], products[1][index], "") for index, level in enumerate(levels)]
    return intercept.worse_intercept(levels, fundamentals, products), rows


def compression(root, folder, corner, code, mode):
    """Input P1dB from the gain of one tone at each level."""
    levels = TONE_DBM[mode]
    run_levels(root, folder, corner, code, mode, levels, TONE_WINDOW * (1 + 1e-3), "compression")
    gains = []
    for index, level in enumerate(levels):
        path = folder / f"tone_{index}.dat"
        data = read_wrdata(path, [OUTPUT], single_scale=True)
        gains.append(tone.tone_gain_db(data.scale, data[OUTPUT], TONES[0], SETTLE, level))
        path.rename(folder / f"tone_{mode}_{index}.dat")
        log(f"{mode} gain, {level:g} dBm: {gains[-1]:.2f} dB")
    rows = [(mode, "one_tone", level, "", "", "", "", gain) for level, gain in zip(levels, gains)]
    return intercept.input_p1db(levels, gains), rows


def switching(root, folder, corner, code):
    """Time from each LG edge until the output stays within SETTLE_DB of its
    final level, with the final levels of both modes."""
    params = {"code": code, "tone_emf": f"{tone.emf_from_dbm(SWITCH_DBM):.6g}",
              "lg_on": f"{LG_ON:g}", "lg_off": f"{LG_OFF:g}", "step": f"{STEP:g}",
              "stop": f"{SWITCH_STOP:g}"}
    write_params(folder, "lgswitch_params.sp", corner, params, control=["step", "stop"])
    run_ngspice(root / "benches" / "lgswitch_tran.sp", folder / "lgswitch.log", folder)
    data = read_wrdata(folder / "lgswitch.dat", [OUTPUT, "v(lg_pin)"], single_scale=True)
    times, amplitudes = tone.envelope(data.scale, data[OUTPUT], TONES[0], 0.0, SWITCH_STOP)
    tolerance = 1 - 10 ** (-SETTLE_DB / 20)
    results = {}
    for name, edge, end in (("on", LG_ON, LG_OFF), ("off", LG_OFF, SWITCH_STOP)):
        span = (times > edge) & (times < end)
        final = float(np.mean(amplitudes[span & (times > end - FINAL_WINDOW)]))
        settle = transient.settle_time(times[span], amplitudes[span], times[span][0], final,
                                       tolerance) + (times[span][0] - edge)
        results[name] = (settle, tone.dbm_from_peak(final))
        log(f"LG {name} at {edge * 1e9:g} ns: settled in {settle * 1e9:.2f} ns to "
            f"{results[name][1]:.2f} dBm")
    return results


def write_levels(path, table):
    """Each level's powers and gain, for the datasheet's plot."""
    with open(path, "w") as handle:
        handle.write("mode,kind,level_dbm,fundamental_low_dbm,fundamental_high_dbm,"
                     "product_low_dbm,product_high_dbm,gain_db\n")
        for row in table:
            handle.write(",".join(value if isinstance(value, str) else f"{value:.4f}"
                                  for value in row) + "\n")


def main():
    folder = run_dir()
    root = project_root()
    corner = [environment_value("SIGNOFF_HEADER"), environment_value("SIGNOFF_NETLIST")]

    # find the calibrated code by AC of every code
    log("AC sweep of every code")
    s21 = ac_s21_of_codes(root, folder, corner, "intermod_ac.log")
    code = int(np.argmax(s21))
    emit("code", code)

    # two tones in each mode
    table = []
    for mode in MODES:
        log(f"two tones in {mode} gain at code {code}")
        (side, result), rows = two_tone(root, folder, corner, code, mode)
        table += rows
        emit(f"{mode}_iip3_dbm", result.iip3_dbm)
        emit(f"{mode}_im3_slope", result.im3_slope)

    # LG up and down under a tone
    log(f"LG switching at code {code}")
    switch = switching(root, folder, corner, code)
    emit("lg_on_settle_ns", switch["on"][0] * 1e9)
    emit("lg_off_settle_ns", switch["off"][0] * 1e9)
    emit("lg_settle_ns", max(switch["on"][0], switch["off"][0]) * 1e9)
    emit("switch_step_db", switch["off"][1] - switch["on"][1])

    # one tone in each mode
    for mode in MODES:
        log(f"one tone in {mode} gain at code {code}")
        p1db, rows = compression(root, folder, corner, code, mode)
        table += rows
        emit(f"{mode}_p1db_dbm", p1db)
    write_levels(folder / "intermod_levels.csv", table)
    emit("ngspice_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


if __name__ == "__main__":
    main()
