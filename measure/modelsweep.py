"""Level and trim sweeps of the LNA model."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bench import CODES, F_CENTER
from .errors import MeasureError
from .spicedata import read_wrdata
from .tone import cubic_resample, dbm_from_peak, emf_from_dbm, tone_amplitude
from .vamodel import (COMMON_HZ, MODE_NAMES, PARAMETER_NAMES, R_PORT, SETTLE_TIME_CONSTANTS,
                      STEPS_PER_CYCLE, TONE_CYCLES, TWO_TONES, WINDOW_SAMPLES, check_mode,
                      code_copies, deck_head, mode_stem, model_card, run_deck, single_tone_gains,
                      stage1)

TRANSIENT_OPTIONS = ".options reltol=1e-6 vntol=1e-12 abstol=1e-15"
# The time step follows the two-tone beat, and at reltol=1e-6 that leaves a floor
# near -67 dBc in the IM3 bins of a linear model. reltol=1e-8 puts it near -93 dBc,
# below the -72 dBc that a -50 dBm tone makes.
TWO_TONE_OPTIONS = ".options reltol=1e-8 vntol=1e-14 abstol=1e-17"


@dataclass(frozen=True)
class TwoTone:
    levels_dbm: tuple
    fundamentals_dbm: tuple
    products_dbm: tuple


def read_model_params(path):
    """The fitted parameters of one corner, with the calibrated code."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no model parameters (did the model bench run?)")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(params, dict):
        raise MeasureError(f"{path}: expected an object of parameters, got {type(params).__name__}")
    code = params.get("code")
    if isinstance(code, bool) or not isinstance(code, int):
        raise MeasureError(f"{path}: the calibrated code is {code!r}, not an integer")
    try:
        model_card("lna_check", params, code)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    for key in PARAMETER_NAMES:
        if key.startswith("f0") and params[key] <= 0:
            raise MeasureError(f"{path}: {key} = {params[key]!r} is not a positive frequency")
    return params


def offset_centres(params, offset):
    """The parameters with every trim centre f02_N scaled by (1 + offset)."""
    if not -1 < offset < 1:
        raise MeasureError(f"tank offset {offset:g} is outside -1..1")
    scaled = dict(params)
    for code in CODES:
        scaled[f"f02_{code}"] = params[f"f02_{code}"] * (1 + offset)
    return scaled


def settle_time(params, mode=0):
    """Settling of the slowest code, with stage 2's Q tilted to each code's centre."""
    first = stage1(params, mode)
    slowest = 0.0
    for code in CODES:
        f02 = params[f"f02_{code}"]
        q2 = params["q2"] * (f02 / F_CENTER) ** params["q2_tilt"]
        slowest = max(slowest, q2 / (math.pi * f02))
    return SETTLE_TIME_CONSTANTS * (first["q1"] / (math.pi * first["f01"]) + slowest)


def tran_lines(step, start, stop, names, data_file, options=TRANSIENT_OPTIONS):
    return [options, ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran {step:.6g} {stop * (1 + 1e-6):.12g} {start * (1 - 1e-3):.12g} {step:.6g}",
            f"wrdata {data_file} " + " ".join(names), ".endc"]


def two_tone_sweep(osdi, params, code, levels_dbm, folder, mode=0):
    """Fundamental and IM3 output powers at each level per tone in one gain mode, one
    copy of the model a level, each taken over one common period of every tone."""
    folder = Path(folder).resolve()
    levels = [float(level) for level in levels_dbm]
    f_low, f_high = TWO_TONES
    period = 1 / COMMON_HZ
    step = 1 / (STEPS_PER_CYCLE * (2 * f_high - f_low))
    start = settle_time(params, mode)
    stop = start + period
    data_file = f"{mode_stem('two_tone_sweep', mode)}.dat"

    # place two sources, a model and a load for each level
    lines = deck_head(f"lna_model two-tone level sweep, {MODE_NAMES[check_mode(mode)]}", osdi)
    lines += model_card("lna_probe", params, code, mode)
    for index, level in enumerate(levels):
        amplitude = emf_from_dbm(level)
        lines += [f"Vlow{index} src{index} mid{index} 0 sin(0 {amplitude:.12g} {f_low:.12g})",
                  f"Vhigh{index} mid{index} 0 0 sin(0 {amplitude:.12g} {f_high:.12g})",
                  f"Rs{index} src{index} in{index} {R_PORT:g}",
                  f"N{index} in{index} out{index} lna_probe",
                  f"Rl{index} out{index} 0 {R_PORT:g}"]
    names = [f"v(out{index})" for index in range(len(levels))]
    lines += tran_lines(step, start, stop, names, data_file, TWO_TONE_OPTIONS)
    run_deck(folder, mode_stem("model_two_tone_sweep", mode), lines)
    data = read_wrdata(folder / data_file, names, single_scale=True)
    time = data.scale
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"{data_file}: the record {time[0]:.6g}..{time[-1]:.6g} s "
                           f"does not cover {start:.6g}..{stop:.6g} s")

    # take the tone bins of each copy over the common period
    uniform = start + np.arange(WINDOW_SAMPLES) * (period / WINDOW_SAMPLES)
    bins = [int(round(f / COMMON_HZ)) for f in (f_low, f_high, 2 * f_low - f_high,
                                                  2 * f_high - f_low)]
    fundamentals, products = ([], []), ([], [])
    for name in names:
        spectrum = np.fft.rfft(cubic_resample(time, data[name], uniform)) * 2 / WINDOW_SAMPLES
        low, high, im3_low, im3_high = (abs(spectrum[index]) for index in bins)
        for side, (fundamental, product) in enumerate(((low, im3_low), (high, im3_high))):
            fundamentals[side].append(dbm_from_peak(fundamental, R_PORT))
            products[side].append(dbm_from_peak(product, R_PORT))
    return TwoTone(levels_dbm=tuple(levels), fundamentals_dbm=tuple(map(tuple, fundamentals)),
                   products_dbm=tuple(map(tuple, products)))


def single_tone_sweep(osdi, params, code, levels_dbm, folder, mode=0):
    """Transducer gain at 2.44 GHz at each level in one gain mode, one copy of the
    model a level."""
    levels = [float(level) for level in levels_dbm]
    return single_tone_gains(osdi, params, code, levels, settle_time(params, mode), folder,
                             mode_stem("single_tone_sweep", mode), mode)


def code_tone_levels(osdi, params, p_dbm, folder, name="model_code_tones"):
    """Output amplitude at 2.44 GHz of every code for one tone level, in dBV,
    with each code a copy of the model in the same deck."""
    folder = Path(folder).resolve()
    period = 1 / F_CENTER
    start = settle_time(params)
    stop = start + TONE_CYCLES * period
    amplitude = emf_from_dbm(p_dbm)

    # place a source, a model and a load for each code
    lines = deck_head("lna_model tone at every code", osdi)
    lines += code_copies(params, CODES, f"0 sin(0 {amplitude:.12g} {F_CENTER:.12g})")
    names = [f"v(out{code})" for code in CODES]
    lines += tran_lines(period / STEPS_PER_CYCLE, start, stop, names, f"{name}.dat")
    run_deck(folder, name, lines)
    data = read_wrdata(folder / f"{name}.dat", names, single_scale=True)

    # take each code's tone
    levels = []
    for code_name in names:
        tone = tone_amplitude(data.scale, data[code_name], F_CENTER, start,
                              min_cycles=TONE_CYCLES - 1)
        levels.append(20 * math.log10(tone.amplitude_v))
    return levels
