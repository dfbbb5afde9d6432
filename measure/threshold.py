"""Threshold budget of the calibration search: slope, offset, decision errors."""

import math

import numpy as np

from . import checks
from .errors import MeasureError

MIN_SIGMA_SAMPLES = 8


def decision_time(t, outp, outn, after, swing):
    """First time after `after` at which the comparator outputs part by half the swing."""
    t = checks.real_array("time", t, min_len=2)
    split = np.abs(checks.real_array("outp", outp, min_len=2)
                   - checks.real_array("outn", outn, min_len=2))
    checks.same_length(time=t, split=split)
    late = np.flatnonzero((t >= after) & (split > swing / 2))
    if late.size == 0:
        raise MeasureError(f"the comparator never decided after {after:.4g} s")
    return float(t[late[0]])


def slope_mv_per_db(level_high_v, level_low_v, step_db):
    """Detector slope from two settled levels step_db apart."""
    for name, value in (("level_high_v", level_high_v), ("level_low_v", level_low_v),
                        ("step_db", step_db)):
        checks.real_number(name, value)
    if step_db <= 0:
        raise MeasureError(f"step_db must be positive, got {step_db}")
    slope = 1e3 * (level_high_v - level_low_v) / step_db
    if slope <= 0:
        raise MeasureError(f"the detector level fell as the tone rose ({slope:.3g} mV/dB)")
    return slope


def peak_code_offset_db(detector_by_code, s21_db_by_code):
    """S21 lost by taking the code with the largest detector level."""
    detector = checks.real_array("detector level", detector_by_code, min_len=2)
    s21 = checks.real_array("S21", s21_db_by_code, min_len=2)
    checks.same_length(detector=detector, s21=s21)
    return float(np.max(s21) - s21[int(np.argmax(detector))])


def offset_sigma_mv(trips_mv):
    """Spread of the comparator's trip points over mismatch samples."""
    trips = checks.real_array("trip points", trips_mv, min_len=MIN_SIGMA_SAMPLES)
    return float(np.std(trips, ddof=1))


def error_sum_mv(errors_mv):
    """Sum of the decision errors, each taken as a magnitude."""
    if not errors_mv:
        raise MeasureError("no decision errors given")
    total = 0.0
    for name, value in errors_mv.items():
        checks.real_number(name, value)
        total += abs(value)
    return total


def budget(h_mv, sigma_mv, error_mv, slope_mv_db, offset_db):
    """Margin of h over 3 sigma + e, and the loss bound (h + 3 sigma + e) / s + offset."""
    for name, value in (("h", h_mv), ("sigma", sigma_mv), ("e", error_mv),
                        ("slope", slope_mv_db), ("peak-code offset", offset_db)):
        checks.real_number(name, value)
    if sigma_mv < 0 or error_mv < 0 or offset_db < 0:
        raise MeasureError("sigma, e and the peak-code offset cannot be negative")
    if slope_mv_db <= 0:
        raise MeasureError(f"the detector slope must be positive, got {slope_mv_db}")
    margin = h_mv - 3 * sigma_mv - error_mv
    bound = (h_mv + 3 * sigma_mv + error_mv) / slope_mv_db + offset_db
    if not (math.isfinite(margin) and math.isfinite(bound)):
        raise MeasureError("the budget is not finite")
    return margin, bound


def strobe_lead(t, vdet, vhold, strobe, hold_before):
    """vdet less the held level just before a strobe: what the comparator is asked."""
    t = checks.real_array("time", t, min_len=2)
    vdet = checks.real_array("vdet", vdet, min_len=2)
    vhold = checks.real_array("vhold", vhold, min_len=2)
    checks.same_length(time=t, vdet=vdet, vhold=vhold)
    strobe = checks.real_number("strobe", strobe)
    if not (t[0] <= strobe - hold_before and strobe <= t[-1]):
        raise MeasureError(f"strobe at {strobe:.4g} s lies outside the run "
                           f"({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(strobe, t, vdet) - np.interp(strobe - hold_before, t, vhold))


def worst_residue(residues):
    """Key and value of the residue of largest magnitude; the first wins a tie."""
    if not residues:
        raise MeasureError("no residues given")
    worst = None
    for key, value in residues.items():
        checks.real_number(f"residue {key}", value)
        if worst is None or abs(value) > abs(worst[1]):
            worst = (key, float(value))
    return worst


def worst_per_case(records):
    """Worst residue over the corners of each (code, lead, direction).
    records holds (corner, code, lead_ns, direction, residue_mv) rows."""
    table = {}
    for record in records:
        if len(record) != 5:
            raise MeasureError(f"a residue record needs 5 fields, got {record!r}")
        corner, code, lead_ns, direction, residue = record
        if direction not in ("up", "down"):
            raise MeasureError(f"direction {direction!r} is neither up nor down")
        checks.real_number("residue", residue)
        case = (int(code), float(lead_ns), direction)
        if case not in table or abs(residue) > abs(table[case][1]):
            table[case] = (corner, float(residue))
    if not table:
        raise MeasureError("no residue records given")
    return table
