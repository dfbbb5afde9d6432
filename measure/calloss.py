"""Calibration loss and done time."""

import numpy as np

from . import checks, transient
from .errors import MeasureError

N_CODES = 16


def cal_loss_db(s21_db_by_code, chosen_code, n_codes=N_CODES):
    """Best S21 less the chosen code's S21 (dB, >= 0)."""
    s21 = checks.real_array("S21 by code", s21_db_by_code)
    if len(s21) != n_codes:
        raise MeasureError(f"S21 by code: {len(s21)} values, expected {n_codes} codes")
    if isinstance(chosen_code, (bool, np.bool_)) or not isinstance(chosen_code, (int, np.integer)):
        raise MeasureError(f"chosen code must be an integer, got {chosen_code!r}")
    if not 0 <= chosen_code < n_codes:
        raise MeasureError(f"chosen code {chosen_code} outside 0..{n_codes - 1}")
    return float(s21.max() - s21[chosen_code])


def rising_crossing(t, v, level, after, name):
    """Time of the first rise of v through level after the time `after`, linearly
    interpolated. Refuses a signal already above level at `after`, one that never
    crosses, and one that falls back below level later in the record."""
    t, v = checks.record(t, v, name, time_name=f"{name} time")
    checks.increasing_grid(f"{name} time", t)
    after = checks.real_number("start time", after)
    if not t[0] <= after <= t[-1]:
        raise MeasureError(f"{name}: start time {after:.6g} s outside the record "
                           f"{t[0]:.6g}..{t[-1]:.6g} s")
    # Start at the interpolated sample
    v_after = float(np.interp(after, t, v))
    if v_after >= level:
        raise MeasureError(f"{name}: already {v_after:.4g} V >= {level:.4g} V at "
                           f"{after:.6g} s")
    keep = t > after
    ts = np.concatenate(([after], t[keep]))
    vs = np.concatenate(([v_after], v[keep]))
    # Find the first rising segment
    idx = np.flatnonzero((vs[:-1] < level) & (vs[1:] >= level))
    if idx.size == 0:
        raise MeasureError(f"{name}: never rises through {level:.4g} V after {after:.6g} s "
                           f"(highest {vs.max():.4g} V)")
    i = int(idx[0])
    t_cross = ts[i] + (level - vs[i]) * (ts[i + 1] - ts[i]) / (vs[i + 1] - vs[i])
    # Reject a fall after the rise
    later = np.flatnonzero((t > t_cross) & (v < level))
    if later.size:
        raise MeasureError(f"{name}: rises through {level:.4g} V at {t_cross:.6g} s but "
                           f"falls back below at {t[later[0]]:.6g} s")
    return float(t_cross)


def enable_edge_time(t, enable, vdd):
    """Rise of enable through vdd/2, from the start of the record."""
    vdd = checks.real_number("vdd", vdd)
    t = checks.real_array("enable time", t, min_len=2)
    return rising_crossing(t, enable, vdd / 2, t[0], "enable")


def done_time_us(t, done, t_enable, vdd):
    """Microseconds from the enable edge to done rising through vdd/2 (half the
    logic swing, so a done that never rises has no figure)."""
    vdd = checks.real_number("vdd", vdd)
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")
    t_done = rising_crossing(t, done, vdd / 2, t_enable, "done")
    return (t_done - float(t_enable)) * 1e6


def step_lead(t, step, strobe, vdd, code, lead_max):
    """Seconds from the one supply step (step rising through 0.5) to the next
    strobe, which must be the strobe of `code` (strobes count from code 0) and
    follow within lead_max."""
    vdd = checks.real_number("vdd", vdd)
    steps = np.array(transient.rising_edges(t, step, 0.5, name="step"))
    if len(steps) != 1:
        raise MeasureError(f"{len(steps)} supply steps seen, expected one")
    strobes = np.array(transient.rising_edges(t, strobe, vdd / 2, name="strobe"))
    later = np.flatnonzero(strobes > steps[0])
    if later.size == 0:
        raise MeasureError(f"no strobe follows the supply step at {steps[0]:.6g} s")
    if int(later[0]) != code:
        raise MeasureError(f"the supply step came before the strobe of code {int(later[0])}, "
                           f"not of code {code}")
    lead = float(strobes[later[0]] - steps[0])
    if lead > lead_max:
        raise MeasureError(f"the supply step came {lead * 1e9:.3g} ns before the strobe of code "
                           f"{code}, over {lead_max * 1e9:.3g} ns")
    return lead
