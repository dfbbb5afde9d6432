"""Settling, crossings, ripple and power from a transient."""

import math

import numpy as np

from . import checks
from .errors import MeasureError

DBV_FLOOR = -300.0
STEP_RTOL = 1e-6
WORST = {"max": max, "min": min}


def record(t, x, name="signal", min_len=2):
    t, x = checks.record(t, x, name, min_len)
    checks.increasing_grid("time", t)
    return t, x


def rising_edges(t, x, level, name="signal"):
    """Times at which x crosses level going up, interpolated."""
    t, x = checks.record(t, x, name)
    above = x > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    return [float(t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])) for i in index]


def inside(t, time, what):
    time = checks.real_number(what, time)
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"{what} {time:.6g} s outside the record {t[0]:.6g}..{t[-1]:.6g} s")
    return time


def window(t, t_start, t_stop):
    t_start = inside(t, t_start, "window start")
    t_stop = inside(t, t[-1] if t_stop is None else t_stop, "window stop")
    if t_stop <= t_start:
        raise MeasureError(f"window {t_start:.6g}..{t_stop:.6g} s is empty")
    return t_start, t_stop


def value_at(t, x, time, name="signal"):
    t, x = record(t, x, name)
    return float(np.interp(inside(t, time, "time wanted"), t, x))


def clipped(t, x, t_start, t_stop):
    """Samples strictly inside the window, with interpolated end points."""
    keep = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[keep], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, x)], x[keep], [np.interp(t_stop, t, x)]))
    return times, values


def average(t, x, t_start, t_stop=None, name="signal"):
    """Time average by the trapezoid rule, so uneven steps weigh by their length."""
    t, x = record(t, x, name)
    t_start, t_stop = window(t, t_start, t_stop)
    times, values = clipped(t, x, t_start, t_stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_stop - t_start))


def drift(t, x, t_start, t_stop=None, name="signal"):
    """Average of the second half of the window less that of the first, relative
    to the whole window's average."""
    t, x = record(t, x, name)
    t_start, t_stop = window(t, t_start, t_stop)
    middle = 0.5 * (t_start + t_stop)
    whole = average(t, x, t_start, t_stop, name)
    if whole == 0:
        raise MeasureError(f"{name} averages to zero, so its drift is undefined")
    change = average(t, x, middle, t_stop, name) - average(t, x, t_start, middle, name)
    return change / abs(whole)


def supply_power(t, v, i_source, t_start, t_stop=None):
    """Average power delivered by an ngspice voltage source, from its node voltage
    and its branch current. ngspice counts a source's current positive into its
    plus terminal, so a source that delivers power has a negative current."""
    t, v = record(t, v, "supply voltage")
    t, i_source = record(t, i_source, "supply current")
    power = average(t, -v * i_source, t_start, t_stop, "supply power")
    if power <= 0:
        raise MeasureError(f"the supply absorbs {-power:.6g} W: is the current's sign swapped?")
    return power


def crossing(t, x, level, rising, t_from=None, name="signal"):
    """Time of the first crossing of level in one direction at or after t_from,
    interpolated between samples."""
    t, x = record(t, x, name)
    level = checks.real_number("level", level)
    t_from = t[0] if t_from is None else inside(t, t_from, "search start")
    sign = 1.0 if rising else -1.0
    below = sign * (x - level) < 0
    for i in np.flatnonzero(below[:-1] & ~below[1:]):
        if t[i + 1] < t_from:
            continue
        time = t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])
        if time >= t_from:
            return float(time)
    edge = "rising" if rising else "falling"
    raise MeasureError(f"{name} has no {edge} crossing of {level:.6g} after {t_from:.6g} s")


def held_below_from(t, x, level, name="signal"):
    """Earliest time from which x stays below level to the end of the record;
    the record's start if it never reaches level."""
    t, x = record(t, x, name)
    level = checks.real_number("level", level)
    high = np.flatnonzero(x >= level)
    if high.size == 0:
        return float(t[0])
    i = int(high[-1])
    if i == len(t) - 1:
        raise MeasureError(f"{name} ends at {x[-1]:.6g}, not below {level:.6g}")
    return float(t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i]))


def settle_time(t, x, t_ref, final, tolerance):
    """Time after t_ref at which x enters the band final +/- tolerance |final| for
    the last time; zero if it is inside the band from t_ref on."""
    t, x = record(t, x, "settling signal")
    t_ref = inside(t, t_ref, "reference time")
    final = checks.real_number("final value", final)
    tolerance = checks.real_number("tolerance", tolerance)
    if final == 0 or not 0 < tolerance < 1:
        raise MeasureError(f"final value {final:.6g} must be nonzero and tolerance "
                           f"{tolerance:.6g} between 0 and 1")
    half_width = tolerance * abs(final)
    error = np.abs(x - final) - half_width
    if error[-1] > 0:
        raise MeasureError(f"the signal ends at {x[-1]:.6g}, outside {final:.6g} "
                           f"+/- {100 * tolerance:.3g}%")
    out = np.flatnonzero(error > 0)
    if out.size == 0:
        return 0.0
    i = int(out[-1])
    enter = t[i] + error[i] / (error[i] - error[i + 1]) * (t[i + 1] - t[i])
    return float(max(enter - t_ref, 0.0))


def peak_to_peak(t, x, t_start, t_stop=None, max_step=None, name="signal"):
    """Peak-to-peak over a window; with max_step, a window sampled more coarsely is
    refused, because it could hide an oscillation."""
    t, x = record(t, x, name)
    t_start, t_stop = window(t, t_start, t_stop)
    times, values = clipped(t, x, t_start, t_stop)
    if max_step is not None:
        max_step = checks.real_number("max step", max_step)
        step = float(np.max(np.diff(times)))
        if step > max_step * (1 + STEP_RTOL):
            raise MeasureError(f"{name}: time step up to {step:.4g} s in the window, more than "
                               f"{max_step:.4g} s")
    return float(np.ptp(values))


def dbv(volts, floor=DBV_FLOOR):
    """20 log10 of a voltage. Anything below the floor (1 fV), an exactly flat
    waveform included, reads as the floor."""
    volts = checks.real_number("voltage", volts)
    if volts < 0:
        raise MeasureError(f"voltage {volts:.6g} V is negative")
    if volts == 0:
        return float(floor)
    return max(20 * math.log10(volts), float(floor))


def worst_case(figures, worst):
    """(case, value) of the worst figure: worst is 'max' or 'min'."""
    if worst not in WORST:
        raise MeasureError(f"worst must be 'max' or 'min', got {worst!r}")
    if not figures:
        raise MeasureError("no cases to compare")
    values = {case: checks.real_number(f"case {case}", value) for case, value in figures.items()}
    case = WORST[worst](values, key=values.get)
    return case, values[case]
