"""Intercept, compression and code search on level sweeps."""

from dataclasses import dataclass

import numpy as np

from . import checks
from .errors import MeasureError
from .vamodel import first_drop

IM3_SLOPE = 3.0
SLOPE_TOLERANCE = 0.2
FUNDAMENTAL_TOLERANCE = 0.1
MIN_REGION_LEVELS = 3
MIN_P1DB_HEADROOM_DB = 15.0
SPACING_RTOL = 1e-6


@dataclass(frozen=True)
class Intercept:
    iip3_dbm: float
    first_dbm: float
    last_dbm: float
    im3_slope: float
    fundamental_slope: float
    per_level_dbm: tuple


def level_grid(levels_dbm, min_len=2):
    levels = checks.real_array("input levels", levels_dbm, min_len=min_len)
    checks.increasing_grid("input levels", levels)
    steps = np.diff(levels)
    if np.max(np.abs(steps - steps.mean())) > SPACING_RTOL * steps.mean():
        raise MeasureError("input levels: the sweep needs evenly spaced levels")
    return levels


def output_powers(name, levels, powers_dbm):
    powers = checks.real_array(name, powers_dbm, min_len=2)
    checks.same_length(levels=levels, **{name.replace(" ", "_"): powers})
    return powers


def slopes(levels_dbm, powers_dbm):
    """Slope of output against input power between neighbouring levels (dB/dB)."""
    levels = level_grid(levels_dbm)
    powers = output_powers("output powers", levels, powers_dbm)
    return np.diff(powers) / np.diff(levels)


def cubic_region(levels_dbm, im3_dbm, slope=IM3_SLOPE, tolerance=SLOPE_TOLERANCE,
                 min_levels=MIN_REGION_LEVELS, fundamental_dbm=None):
    """First and last index of the lowest run of at least min_levels levels in which
    every step of the IM3 power rises with a slope within tolerance of `slope`, and of
    the fundamental, where given, within FUNDAMENTAL_TOLERANCE of 1."""
    good = np.abs(slopes(levels_dbm, im3_dbm) - slope) <= tolerance
    # The IM3 of a cubic keeps its slope of 3 while the fundamental collapses, so
    # levels past the onset of compression are left out as well.
    if fundamental_dbm is not None:
        good &= np.abs(slopes(levels_dbm, fundamental_dbm) - 1.0) <= FUNDAMENTAL_TOLERANCE
    start = None
    for step, ok in enumerate(good):
        if not ok:
            start = None
            continue
        if start is None:
            start = step
        if step + 2 - start >= min_levels:
            end = step
            while end + 1 < good.size and good[end + 1]:
                end += 1
            return start, end + 1
    linear = "" if fundamental_dbm is None else \
        f" and a fundamental slope of 1 +- {FUNDAMENTAL_TOLERANCE:g}"
    raise MeasureError(f"no {min_levels} neighbouring levels with an IM3 slope of "
                       f"{slope:g} +- {tolerance:g}{linear}, so the IIP3 cannot be extrapolated")


def intercept(levels_dbm, fundamental_dbm, im3_dbm):
    """Input IIP3 from one side of a two-tone sweep. Each level extrapolates slopes of
    1 and 3 through its own powers, and the mean is taken over the cubic region."""
    levels = level_grid(levels_dbm, min_len=MIN_REGION_LEVELS)
    fundamental = output_powers("fundamental powers", levels, fundamental_dbm)
    im3 = output_powers("IM3 powers", levels, im3_dbm)
    first, last = cubic_region(levels, im3, fundamental_dbm=fundamental)
    region = slice(first, last + 1)
    per_level = levels + (fundamental - im3) / 2
    return Intercept(iip3_dbm=float(np.mean(per_level[region])),
                     first_dbm=float(levels[first]), last_dbm=float(levels[last]),
                     im3_slope=float(np.polyfit(levels[region], im3[region], 1)[0]),
                     fundamental_slope=float(np.polyfit(levels[region], fundamental[region], 1)[0]),
                     per_level_dbm=tuple(float(value) for value in per_level))


def worse_intercept(levels_dbm, fundamentals_dbm, products_dbm):
    """The side with the lower IIP3 and its intercept, each side a fundamental and
    the IM3 product beside it."""
    if len(fundamentals_dbm) != 2 or len(products_dbm) != 2:
        raise MeasureError("two-tone: need a fundamental and an IM3 product on each of two sides")
    sides = [intercept(levels_dbm, fundamental, product)
             for fundamental, product in zip(fundamentals_dbm, products_dbm)]
    worse = 0 if sides[0].iip3_dbm <= sides[1].iip3_dbm else 1
    return worse, sides[worse]


def input_p1db(levels_dbm, gains_db, drop_db=1.0):
    """Input P1dB of a single-tone sweep against the gain at its lowest level, which
    must lie well below the compression point to serve as the small-signal gain."""
    levels = level_grid(levels_dbm, min_len=3)
    gains = output_powers("gains", levels, gains_db)
    p1db = first_drop(list(levels), list(gains), float(gains[0]), drop_db)
    if p1db - levels[0] < MIN_P1DB_HEADROOM_DB:
        raise MeasureError(f"P1dB {p1db:.4g} dBm is within {MIN_P1DB_HEADROOM_DB:g} dB of the "
                           f"lowest level, {levels[0]:.4g} dBm, so that level is no reference")
    return float(p1db)


def search_code(levels_db, threshold_db, codes=16):
    """The code that the calibration logic keeps: code 0 always, then each later code
    whose level exceeds the held level by more than the threshold."""
    levels = checks.real_array("code levels", levels_db)
    if levels.size != codes:
        raise MeasureError(f"code levels: {levels.size} values, expected {codes} codes")
    threshold = checks.real_number("threshold", threshold_db)
    if threshold < 0:
        raise MeasureError(f"threshold {threshold:g} dB is negative")
    kept = 0
    for code in range(1, codes):
        if levels[code] > levels[kept] + threshold:
            kept = code
    return kept
