"""Tone gain from a transient."""

import math
from dataclasses import dataclass

import numpy as np

from . import checks
from .errors import MeasureError

MIN_CYCLES = 10
MIN_POINTS_PER_CYCLE = 8
UNIFORM_POINTS_PER_CYCLE = 64
R_LOAD_OHM = 50.0


@dataclass(frozen=True)
class Tone:
    amplitude_v: float
    n_cycles: int
    t_start: float
    t_stop: float


def cubic_resample(t, v, t_new):
    """Lagrange cubic through the 4 samples around each new time."""
    n = len(t)
    i = np.clip(np.searchsorted(t, t_new, side="right") - 2, 0, n - 4)
    idx = i[:, None] + np.arange(4)[None, :]
    tk, vk = t[idx], v[idx]
    out = np.zeros_like(t_new)
    for j in range(4):
        w = np.ones_like(t_new)
        for m in range(4):
            if m != j:
                w *= (t_new - tk[:, m]) / (tk[:, j] - tk[:, m])
        out += w * vk[:, j]
    return out


def check_steps(t, t_start, t_stop, period, what):
    """Refuse a record whose steps from t_start to t_stop, with one step either
    side, exceed a MIN_POINTS_PER_CYCLE-th of the period."""
    inside = np.flatnonzero((t >= t_start) & (t <= t_stop))
    lo, hi = max(inside[0] - 1, 0), min(inside[-1] + 1, len(t) - 1)
    max_step = float(np.max(np.diff(t[lo:hi + 1])))
    if max_step > period / MIN_POINTS_PER_CYCLE:
        raise MeasureError(f"time step up to {max_step:.4g} s, more than a "
                           f"{MIN_POINTS_PER_CYCLE}th of {what} {period:.4g} s")


def tone_amplitude(t, v, f_hz, t_start, min_cycles=MIN_CYCLES):
    """Peak amplitude at f_hz over the largest whole number of cycles from t_start
    to the end of the record. ngspice's uneven time steps are resampled onto a
    uniform grid by local cubic interpolation first, because a single-bin DFT of
    uniform samples over whole cycles rejects DC and harmonics exactly, while
    linear interpolation would shrink the tone (0.02 dB at 40 steps a cycle)."""
    t = checks.real_array("time", t, min_len=4)
    v = checks.real_array("v(out)", v, min_len=4)
    checks.same_length(time=t, v_out=v)
    checks.increasing_grid("time", t)
    f_hz = checks.real_number("tone frequency", f_hz)
    t_start = checks.real_number("start time", t_start)
    if f_hz <= 0:
        raise MeasureError(f"tone frequency must be positive, got {f_hz}")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"start time {t_start:.6g} s outside the record {t[0]:.6g}..{t[-1]:.6g} s")
    # Take whole cycles to the end
    period = 1.0 / f_hz
    n_cycles = int(math.floor((t[-1] - t_start) / period * (1 + 1e-12)))
    if n_cycles < min_cycles:
        raise MeasureError(f"{n_cycles} whole tone cycles from {t_start:.6g} s to the end "
                           f"of the record, need at least {min_cycles}")
    t_stop = t_start + n_cycles * period
    # Require fine enough steps
    check_steps(t, t_start, t_stop, period, "the tone period")
    # Resample and take one bin
    n_uniform = n_cycles * UNIFORM_POINTS_PER_CYCLE
    t_uniform = t_start + np.arange(n_uniform) * (period / UNIFORM_POINTS_PER_CYCLE)
    v_uniform = cubic_resample(t, v, t_uniform)
    phasor = 2.0 / n_uniform * np.sum(v_uniform * np.exp(-2j * np.pi * f_hz * (t_uniform - t_start)))
    return Tone(amplitude_v=float(abs(phasor)), n_cycles=n_cycles, t_start=t_start, t_stop=t_stop)


def dbm_from_peak(amplitude_v, r_ohm=R_LOAD_OHM):
    amplitude_v = checks.real_number("amplitude", amplitude_v)
    r_ohm = checks.real_number("load resistance", r_ohm)
    if amplitude_v <= 0 or r_ohm <= 0:
        raise MeasureError(f"amplitude {amplitude_v} V and load {r_ohm} ohm must be positive")
    return 10 * math.log10(amplitude_v ** 2 / (2 * r_ohm) / 1e-3)


def emf_from_dbm(p_dbm, source_ohm=R_LOAD_OHM):
    """Peak EMF of a source that makes p_dbm available into a matched load."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (checks.real_number("power", p_dbm) / 10))


def dbm_available(emf_peak_v, source_ohm=R_LOAD_OHM):
    return 10 * math.log10(emf_peak_v ** 2 / (8 * source_ohm) / 1e-3)


def tone_gain_db(t, v, f_hz, t_start, p_in_available_dbm, r_load_ohm=R_LOAD_OHM,
                 min_cycles=MIN_CYCLES):
    """Output power at the tone into r_load_ohm (dBm) less the available input power."""
    p_in = checks.real_number("available input power", p_in_available_dbm)
    tone = tone_amplitude(t, v, f_hz, t_start, min_cycles)
    return dbm_from_peak(tone.amplitude_v, r_load_ohm) - p_in


@dataclass(frozen=True)
class TwoTone:
    fundamental_v: tuple
    product_v: tuple


def two_tone_products(t, v, f_low, f_high, t_start, period, samples=2 ** 14):
    """Peak amplitudes of the two fundamentals and of the third-order products
    below and above them (2 f_low - f_high, 2 f_high - f_low), each side in the
    order (lower, upper), over one common period from t_start. Every tone must
    fall on a whole number of cycles of the period."""
    t = checks.real_array("time", t, min_len=4)
    v = checks.real_array("v(out)", v, min_len=4)
    checks.same_length(time=t, v_out=v)
    checks.increasing_grid("time", t)
    f_low, f_high, t_start, period = (checks.real_number(name, value) for name, value in
                                      (("lower tone", f_low), ("upper tone", f_high),
                                       ("start time", t_start), ("period", period)))
    if not 0 < f_low < f_high:
        raise MeasureError(f"tones {f_low:g} and {f_high:g} Hz must be positive and rising")
    if period <= 0:
        raise MeasureError(f"common period must be positive, got {period:g} s")
    frequencies = (f_low, f_high, 2 * f_low - f_high, 2 * f_high - f_low)
    bins = [f * period for f in frequencies]
    if any(abs(b - round(b)) > 1e-6 for b in bins):
        raise MeasureError(f"the tones do not fit whole cycles into {period:g} s")
    t_stop = t_start + period
    if t_start < t[0] or t_stop > t[-1] * (1 + 1e-9):
        raise MeasureError(f"record {t[0]:.6g}..{t[-1]:.6g} s does not cover "
                           f"{t_start:.6g}..{t_stop:.6g} s")

    # require fine enough steps for the highest product
    check_steps(t, t_start, t_stop, 1 / frequencies[3], "the upper product's period")

    # resample and take the four bins
    uniform = t_start + np.arange(samples) * (period / samples)
    spectrum = np.fft.rfft(cubic_resample(t, v, uniform)) * 2 / samples
    low, high, below, above = (float(abs(spectrum[int(round(b))])) for b in bins)
    return TwoTone(fundamental_v=(low, high), product_v=(below, above))


def envelope(t, v, f_hz, t_start, t_stop):
    """Peak amplitude at f_hz in each whole cycle from t_start to t_stop, with the
    centre time of each cycle, from the same resampling as tone_amplitude."""
    t = checks.real_array("time", t, min_len=4)
    v = checks.real_array("v(out)", v, min_len=4)
    checks.same_length(time=t, v_out=v)
    checks.increasing_grid("time", t)
    f_hz, t_start, t_stop = (checks.real_number(name, value) for name, value in
                             (("tone frequency", f_hz), ("start time", t_start),
                              ("stop time", t_stop)))
    if f_hz <= 0:
        raise MeasureError(f"tone frequency must be positive, got {f_hz}")
    if not t[0] <= t_start < t_stop <= t[-1] * (1 + 1e-9):
        raise MeasureError(f"window {t_start:.6g}..{t_stop:.6g} s outside the record "
                           f"{t[0]:.6g}..{t[-1]:.6g} s")
    period = 1.0 / f_hz
    n_cycles = int(math.floor((t_stop - t_start) / period * (1 + 1e-12)))
    if n_cycles < 2:
        raise MeasureError(f"{n_cycles} whole tone cycles from {t_start:.6g} to {t_stop:.6g} s")
    check_steps(t, t_start, t_start + n_cycles * period, period, "the tone period")

    # resample and take one bin a cycle
    offsets = np.arange(UNIFORM_POINTS_PER_CYCLE) * (period / UNIFORM_POINTS_PER_CYCLE)
    starts = t_start + np.arange(n_cycles) * period
    grid = (starts[:, None] + offsets[None, :]).ravel()
    samples = cubic_resample(t, v, grid).reshape(n_cycles, UNIFORM_POINTS_PER_CYCLE)
    kernel = np.exp(-2j * np.pi * offsets / period)
    amplitudes = 2.0 / UNIFORM_POINTS_PER_CYCLE * np.abs(samples @ kernel)
    return starts + period / 2, amplitudes
