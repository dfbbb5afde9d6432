"""The LNA model simulated in ngspice through OSDI."""

import math
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import checks
from .bench import CODES, F_CENTER, run_ngspice
from .errors import MeasureError
from .spicedata import read_wrdata
from .tone import cubic_resample, dbm_available, emf_from_dbm, tone_amplitude

R_PORT = 50.0
STAGE1_NAMES = ("k1", "f01", "q1", "c31")
LOW_GAIN_NAMES = tuple(f"{name}_lg" for name in STAGE1_NAMES)
STAGE_NAMES = STAGE1_NAMES + LOW_GAIN_NAMES + ("k2", "q2", "k2_tilt", "q2_tilt", "c32")
PARAMETER_NAMES = STAGE_NAMES + tuple(f"f02_{code}" for code in CODES)
MODES = (0, 1)
MODE_NAMES = ("high gain", "low gain")

TWO_TONES = (2.435e9, 2.445e9)
COMMON_HZ = 5e6
WINDOW_SAMPLES = 2 ** 14
TWO_TONE_BACKOFF_DB = 25.0
STEPS_PER_CYCLE = 40
SETTLE_TIME_CONSTANTS = 15
TONE_CYCLES = 20
P1DB_REFERENCE_DB = -20.0
P1DB_SWEEP_DB = (-10.0, 20.0)
P1DB_STEP_DB = 0.5
IIP3_TO_P1DB_DB = 10 * math.log10(1 - 10 ** (-1 / 20))
MIN_IM3_RATIO = 1e-7


@dataclass(frozen=True)
class Linearity:
    iip3_dbm: float
    p1db_dbm: float
    gain_db: float
    two_tone_dbm: float
    im3_dbc: float


def compile_model(va_path, folder):
    va_path = Path(va_path)
    if not va_path.is_file():
        raise MeasureError(f"{va_path}: no such Verilog-A file")
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise MeasureError("openvaf is not on the PATH, so the model cannot be compiled")
    osdi = Path(folder) / (va_path.stem + ".osdi")
    if osdi.exists():
        osdi.unlink()
    done = subprocess.run([openvaf, str(va_path.resolve()), "-o", str(osdi.resolve())],
                          capture_output=True, text=True, check=False)
    log = Path(folder) / (va_path.stem + "_openvaf.log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not osdi.is_file():
        lines = [line for line in (done.stdout + done.stderr).splitlines() if "error" in line.lower()]
        detail = lines[0].strip() if lines else f"exit code {done.returncode}"
        raise MeasureError(f"{va_path.name}: openvaf failed: {detail} (see {log})")
    return osdi


def check_mode(mode):
    if isinstance(mode, bool) or mode not in MODES:
        raise MeasureError(f"gain mode {mode!r} is neither 0 (high gain) nor 1 (low gain)")
    return mode


def stage1(params, mode):
    """k1, f01, q1 and c31 of the gain mode's stage 1, under the high-gain names."""
    suffix = "_lg" if check_mode(mode) == 1 else ""
    missing = [name + suffix for name in STAGE1_NAMES if name + suffix not in params]
    if missing:
        raise MeasureError(f"model parameters: missing {missing}")
    return {name: params[name + suffix] for name in STAGE1_NAMES}


def mode_stem(stem, mode):
    return stem + ("_lg" if check_mode(mode) == 1 else "")


def model_card(name, params, code, mode=0):
    if code not in CODES:
        raise MeasureError(f"code {code!r} outside 0..{len(CODES) - 1}")
    check_mode(mode)
    missing = [key for key in PARAMETER_NAMES if key not in params]
    unknown = [key for key in params if key not in PARAMETER_NAMES + ("code",)]
    if missing or unknown:
        raise MeasureError(f"model parameters: missing {missing}, unknown {unknown}")
    values = {key: checks.real_number(key, params[key]) for key in PARAMETER_NAMES}
    fields = [f"{key}={values[key]:.12g}" for key in PARAMETER_NAMES]
    fields += [f"code={code}", f"mode={mode}"]
    lines = [f".model {name} lna_model"]
    for start in range(0, len(fields), 6):
        lines.append("+ " + " ".join(fields[start:start + 6]))
    return lines


def deck_head(title, osdi):
    osdi = Path(osdi)
    if not osdi.is_file():
        raise MeasureError(f"{osdi}: no compiled model")
    return [title, ".control", f"pre_osdi {osdi.resolve()}", "set num_threads=1", ".endc"]


def run_deck(folder, name, lines):
    folder = Path(folder)
    deck = folder / f"{name}.cir"
    deck.write_text("\n".join(lines + [".end"]) + "\n")
    return run_ngspice(deck, folder / f"{name}.log")


def model_s21(osdi, params, codes, freq, folder, mode=0):
    """Complex S21 of each code in one gain mode, from one AC sweep of the model
    between 50-ohm ports."""
    codes = list(codes)
    if not codes:
        raise MeasureError("no codes to simulate")
    freq = checks.real_array("frequency", freq, min_len=3)
    checks.increasing_grid("frequency", freq)
    spacing = np.diff(freq)
    if np.max(np.abs(spacing - spacing.mean())) > 1e-6 * spacing.mean():
        raise MeasureError("frequency: the AC sweep needs an evenly spaced grid")

    # place a source, a model and a load for each code
    lines = deck_head(f"lna_model AC sweep of each code, {MODE_NAMES[check_mode(mode)]}", osdi)
    lines += code_copies(params, codes, "dc 0 ac 1", mode)

    # sweep and write each code's output
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {freq.size} {freq[0]:.12g} {freq[-1]:.12g}"]
    stem = mode_stem("s21", mode)
    lines += [f"wrdata {stem}_{code}.dat v(out{code})" for code in codes]
    lines += [".endc"]
    run_deck(folder, mode_stem("model_ac", mode), lines)

    # scale to S21, twice V(rfout) over the 1 V EMF
    s21 = {}
    for code in codes:
        data = read_wrdata(Path(folder) / f"{stem}_{code}.dat", [f"v(out{code})"],
                           [f"v(out{code})"], single_scale=True)
        checks.same_grid("model sweep", data.scale, "frequency wanted", freq)
        s21[code] = 2 * data[f"v(out{code})"]
    return s21


def code_copies(params, codes, source, mode=0):
    """A source with the value `source`, a copy of the model and a load for each code."""
    lines = []
    for code in codes:
        lines += model_card(f"lna_c{code}", params, code, mode)
        lines += [f"V{code} src{code} 0 {source}",
                  f"Rs{code} src{code} in{code} {R_PORT:g}",
                  f"N{code} in{code} out{code} lna_c{code}",
                  f"Rl{code} out{code} 0 {R_PORT:g}"]
    return lines


def iip3_estimate_dbm(params, mode=0):
    """Closed-form IIP3 of the cascade at 2.44 GHz, with the two cubic terms
    added in magnitude. It only places the levels of the transients."""
    first = stage1(params, mode)
    detune = F_CENTER / first["f01"] - first["f01"] / F_CENTER
    gain1 = first["k1"] / math.sqrt(1 + (first["q1"] * detune) ** 2)
    cubic = abs(first["c31"]) + abs(params["c32"]) * gain1 ** 2
    if cubic == 0:
        raise MeasureError(f"c31 and c32 are both zero in {MODE_NAMES[mode]}, so the model has "
                           f"no IIP3 or P1dB")
    return dbm_available(math.sqrt(4 / (3 * cubic)))


def settle_time(params, code, mode=0):
    first = stage1(params, mode)
    tau = (first["q1"] / (math.pi * first["f01"])
           + params["q2"] / (math.pi * params[f"f02_{code}"]))
    return SETTLE_TIME_CONSTANTS * tau


def model_iip3_p1db(osdi, params, code, folder, mode=0):
    """Input IIP3 and P1dB of the model at one code in one gain mode, both in dBm available."""
    folder = Path(folder)
    model_card("lna_probe", params, code, mode)
    estimate = iip3_estimate_dbm(params, mode)
    settle = settle_time(params, code, mode)
    p_tone = estimate - TWO_TONE_BACKOFF_DB
    iip3, im3_dbc = two_tone_iip3(osdi, params, code, folder, p_tone, settle, mode)
    p1db, gain_db = compression_point(osdi, params, code, folder, estimate + IIP3_TO_P1DB_DB,
                                      settle, mode)
    return Linearity(iip3_dbm=iip3, p1db_dbm=p1db, gain_db=gain_db, two_tone_dbm=p_tone,
                     im3_dbc=im3_dbc)


def two_tone_iip3(osdi, params, code, folder, p_tone_dbm, settle, mode=0):
    """IIP3 from a two-tone transient over whole common periods of every tone."""
    amplitude = emf_from_dbm(p_tone_dbm)
    f_low, f_high = TWO_TONES
    period = 1 / COMMON_HZ
    step = 1 / (STEPS_PER_CYCLE * (2 * f_high - f_low))
    start = math.ceil(settle / period) * period
    stop = start + period
    data_file = f"{mode_stem('two_tone', mode)}.dat"

    # drive two tones through 50 ohm into the model and a 50-ohm load
    lines = deck_head(f"lna_model two-tone transient, {MODE_NAMES[check_mode(mode)]}", osdi)
    lines += model_card("lna_probe", params, code, mode)
    lines += [f"Vlow src mid 0 sin(0 {amplitude:.12g} {f_low:.12g})",
              f"Vhigh mid 0 0 sin(0 {amplitude:.12g} {f_high:.12g})",
              f"Rs src in {R_PORT:g}",
              "N1 in out lna_probe",
              f"Rl out 0 {R_PORT:g}",
              ".options reltol=1e-6 vntol=1e-12 abstol=1e-15",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.6g} {stop * (1 + 1e-6):.12g} {start * (1 - 1e-3):.12g} {step:.6g}",
              f"wrdata {data_file} v(out)", ".endc"]
    run_deck(folder, mode_stem("model_two_tone", mode), lines)
    data = read_wrdata(folder / data_file, ["v(out)"], single_scale=True)

    # take each tone's bin over one common period
    time = data.scale
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"{data_file}: the record {time[0]:.6g}..{time[-1]:.6g} s "
                           f"does not cover {start:.6g}..{stop:.6g} s")
    uniform = start + np.arange(WINDOW_SAMPLES) * (period / WINDOW_SAMPLES)
    spectrum = np.fft.rfft(cubic_resample(time, data["v(out)"], uniform)) * 2 / WINDOW_SAMPLES

    def tone(f_hz):
        return abs(spectrum[int(round(f_hz / COMMON_HZ))])

    return iip3_from_tones(p_tone_dbm, (tone(f_low), tone(f_high)),
                           (tone(2 * f_low - f_high), tone(2 * f_high - f_low)))


def iip3_from_tones(p_tone_dbm, fundamentals, products):
    """Input IIP3 from slopes of 1 and 3 through one level. The worse side is kept,
    and with it the larger third-order product against the fundamentals."""
    results = []
    for fundamental, product in zip(fundamentals, products):
        if fundamental <= 0:
            raise MeasureError("two-tone: a fundamental is zero")
        if product < MIN_IM3_RATIO * fundamental:
            raise MeasureError(f"two-tone: the third-order product is {product / fundamental:.3g} "
                               f"of the fundamental, too small to measure")
        ratio_db = 20 * math.log10(product / fundamental)
        results.append((p_tone_dbm - ratio_db / 2, ratio_db))
    return min(results)


def compression_point(osdi, params, code, folder, p1db_guess_dbm, settle, mode=0):
    """Input P1dB from single-tone transients, one copy of the model a level."""
    levels = [p1db_guess_dbm + P1DB_REFERENCE_DB]
    count = int(round((P1DB_SWEEP_DB[1] - P1DB_SWEEP_DB[0]) / P1DB_STEP_DB)) + 1
    levels += [p1db_guess_dbm + P1DB_SWEEP_DB[0] + index * P1DB_STEP_DB for index in range(count)]
    gains = single_tone_gains(osdi, params, code, levels, settle, folder,
                              mode_stem("model_levels", mode), mode)

    # find the first 1 dB drop
    return first_drop(levels[1:], gains[1:], gains[0]), gains[0]


def single_tone_gains(osdi, params, code, levels, settle, folder, name, mode=0):
    """Transducer gain at 2.44 GHz at each level (dBm available), one copy of the
    model a level in one transient that starts recording after `settle`."""
    folder = Path(folder).resolve()
    period = 1 / F_CENTER
    start = settle
    stop = start + TONE_CYCLES * period
    step = period / STEPS_PER_CYCLE

    # place a copy of the model for each level
    lines = deck_head(f"lna_model single-tone level sweep, {MODE_NAMES[check_mode(mode)]}", osdi)
    lines += model_card("lna_probe", params, code, mode)
    for index, level in enumerate(levels):
        lines += [f"V{index} src{index} 0 0 sin(0 {emf_from_dbm(level):.12g} {F_CENTER:.12g})",
                  f"Rs{index} src{index} in{index} {R_PORT:g}",
                  f"N{index} in{index} out{index} lna_probe",
                  f"Rl{index} out{index} 0 {R_PORT:g}"]
    names = [f"v(out{index})" for index in range(len(levels))]
    lines += [".options reltol=1e-6 vntol=1e-12 abstol=1e-15",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.6g} {stop * (1 + 1e-6):.12g} {start * (1 - 1e-3):.12g} {step:.6g}",
              f"wrdata {name}.dat " + " ".join(names), ".endc"]
    run_deck(folder, name, lines)
    data = read_wrdata(folder / f"{name}.dat", names, single_scale=True)

    # turn each copy's tone into a gain
    gains = []
    for level, vector in zip(levels, names):
        tone = tone_amplitude(data.scale, data[vector], F_CENTER, start, min_cycles=TONE_CYCLES - 1)
        gains.append(20 * math.log10(2 * tone.amplitude_v / emf_from_dbm(level)))
    return gains


def first_drop(levels_dbm, gains_db, small_signal_db, drop_db=1.0):
    """Input level where the gain first falls drop_db below small_signal_db,
    interpolated linearly in dB between the two levels around it."""
    target = small_signal_db - drop_db
    for index, gain in enumerate(gains_db):
        if gain <= target:
            if index == 0:
                raise MeasureError(f"the gain is already {small_signal_db - gain:.3g} dB down at "
                                   f"the first level, {levels_dbm[0]:.4g} dBm")
            before = gains_db[index - 1]
            fraction = (before - target) / (before - gain)
            return levels_dbm[index - 1] + fraction * (levels_dbm[index] - levels_dbm[index - 1])
    raise MeasureError(f"the gain never falls {drop_db:g} dB below {small_signal_db:.4g} dB "
                       f"up to {levels_dbm[-1]:.4g} dBm")
