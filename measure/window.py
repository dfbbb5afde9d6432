"""Figures over the calibrated window."""

from dataclasses import dataclass

import numpy as np

from . import checks
from .errors import MeasureError

WINDOW_DB = 1.0
BOUNDARY_TOL_DB = 1e-9
WORST = {"max": np.argmax, "min": np.argmin}


@dataclass(frozen=True)
class WindowResult:
    codes: tuple
    worst: float
    worst_code: int


def calibrated_window(s21_db_by_code, within_db=WINDOW_DB):
    """Codes (indices) whose S21 is at least best - within_db; a code exactly
    within_db below the best is in."""
    s21 = checks.real_array("S21 by code", s21_db_by_code)
    within_db = checks.real_number("window", within_db)
    if within_db < 0:
        raise MeasureError(f"window must not be negative, got {within_db}")
    floor = s21.max() - within_db - BOUNDARY_TOL_DB
    return tuple(int(i) for i in np.flatnonzero(s21 >= floor))


def figure_over_window(s21_db_by_code, figure_by_code, worst, within_db=WINDOW_DB):
    """worst: 'max' for NF and S11, 'min' for S21 and rejection."""
    if worst not in WORST:
        raise MeasureError(f"worst must be 'max' or 'min', got {worst!r}")
    s21 = checks.real_array("S21 by code", s21_db_by_code)
    figure = checks.real_array("figure by code", figure_by_code)
    checks.same_length(s21_by_code=s21, figure_by_code=figure)
    codes = calibrated_window(s21, within_db)
    values = figure[list(codes)]
    pick = int(WORST[worst](values))
    return WindowResult(codes=codes, worst=float(values[pick]), worst_code=codes[pick])
