"""Tests of the intercept, compression and code search."""

import math
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent)]

from measure import MeasureError  # noqa: E402
from measure.intercept import (cubic_region, input_p1db, intercept, search_code,  # noqa: E402
                               slopes, worse_intercept)

LEVELS = np.arange(-50.0, -9.0, 2.0)
FINE_LEVELS = np.arange(-50.0, -9.99, 0.5)
SAMPLES = 4096
R_OHM = 50.0


def dbm(amplitude):
    return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * R_OHM) / 1e-3)


def amplitude(level_dbm):
    return math.sqrt(2 * R_OHM * 1e-3 * 10 ** (level_dbm / 10))


def polynomial_two_tone(a1, a3, a5=0.0, levels=LEVELS):
    """Fundamental and IM3 powers of y = a1 x + a3 x^3 + a5 x^5 for two equal tones
    at bins 20 and 21 of a common period, from the spectrum of the samples."""
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    fundamentals, products = [], []
    for level in levels:
        x = amplitude(level) * (np.cos(20 * phase) + np.cos(21 * phase))
        spectrum = np.abs(np.fft.rfft(a1 * x + a3 * x ** 3 + a5 * x ** 5)) * 2 / SAMPLES
        fundamentals.append(dbm(spectrum[20]))
        products.append(dbm(spectrum[19]))
    return np.array(fundamentals), np.array(products)


def cubic_iip3_dbm(a1, a3):
    return float(dbm(math.sqrt(4 / 3 * abs(a1 / a3))))


@pytest.mark.parametrize("a3", [-4.0, -16.0])
def test_known_cubic_gives_its_iip3(a3):
    # a cubic four times larger lowers the IIP3 by 6.02 dB
    fundamental, product = polynomial_two_tone(10.0, a3)
    result = intercept(LEVELS, fundamental, product)
    expected = cubic_iip3_dbm(10.0, a3)
    print(f"a3 {a3:g}: IIP3 {result.iip3_dbm:.3f} dBm against {expected:.3f} dBm, "
          f"region {result.first_dbm:g} to {result.last_dbm:g} dBm")
    assert result.iip3_dbm == pytest.approx(expected, abs=0.05)
    assert (result.first_dbm, result.last_dbm) == (-50.0, -10.0)
    assert result.im3_slope == pytest.approx(3.0, abs=0.01)
    assert result.fundamental_slope == pytest.approx(1.0, abs=0.01)


def test_fifth_order_ends_the_region():
    fundamental, product = polynomial_two_tone(10.0, -16.0, 400.0)
    result = intercept(LEVELS, fundamental, product)
    print(f"with x^5: slopes {np.round(slopes(LEVELS, product), 2)}, region "
          f"{result.first_dbm:g} to {result.last_dbm:g} dBm, IIP3 {result.iip3_dbm:.3f} dBm")
    assert result.first_dbm == -50.0
    assert -30.0 <= result.last_dbm < -10.0
    assert result.iip3_dbm == pytest.approx(cubic_iip3_dbm(10.0, -16.0), abs=0.2)


def test_compression_ends_the_region():
    # IIP3 of -16 dBm: the two-tone gain nulls near -21 dBm while IM3 keeps its slope of 3
    a3 = -10.0 / (0.75 * amplitude(-16.0) ** 2)
    fundamental, product = polynomial_two_tone(10.0, a3)
    result = intercept(LEVELS, fundamental, product)
    expected = cubic_iip3_dbm(10.0, a3)
    print(f"collapsing gain: region {result.first_dbm:g} to {result.last_dbm:g} dBm, "
          f"IIP3 {result.iip3_dbm:.3f} dBm against {expected:.3f} dBm")
    assert result.first_dbm == -50.0
    assert result.last_dbm <= -30.0
    assert result.fundamental_slope == pytest.approx(1.0, abs=0.05)
    assert result.iip3_dbm == pytest.approx(expected, abs=0.2)


def test_fundamental_out_of_its_slope_is_refused():
    product = 3 * LEVELS + 10.0
    with pytest.raises(MeasureError, match="fundamental slope of 1"):
        intercept(LEVELS, 2 * LEVELS + 20.0, product)
    print("a fundamental that rises 2 dB/dB is refused")


def test_slope_of_two_is_refused():
    fundamental = LEVELS + 20.0
    with pytest.raises(MeasureError, match="IM3 slope of 3"):
        intercept(LEVELS, fundamental, 2 * LEVELS + 10.0)
    print("a product that rises 2 dB/dB is refused")


def test_region_starts_above_a_floor():
    # a floor at the lowest levels moves the region up, and it is reported
    fundamental, product = polynomial_two_tone(10.0, -16.0)
    floored = np.maximum(product, -125.0)
    first, last = cubic_region(LEVELS, floored)
    print(f"floored product: region {LEVELS[first]:g} to {LEVELS[last]:g} dBm")
    assert LEVELS[first] > -50.0 and LEVELS[last] == -10.0


def test_worse_side_in_either_order():
    fundamental, product = polynomial_two_tone(10.0, -4.0)
    louder = product + 3.0
    forward = worse_intercept(LEVELS, (fundamental, fundamental), (product, louder))
    backward = worse_intercept(LEVELS, (fundamental, fundamental), (louder, product))
    assert forward[0] == 1 and backward[0] == 0
    assert forward[1] == backward[1]
    assert forward[1].iip3_dbm == pytest.approx(cubic_iip3_dbm(10.0, -4.0) - 1.5, abs=0.05)
    print(f"worse side kept in either order: {forward[1].iip3_dbm:.3f} dBm")


def test_garbled_sweeps_fail():
    fundamental, product = polynomial_two_tone(10.0, -4.0)
    broken = product.copy()
    broken[4] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        intercept(LEVELS, fundamental, broken)
    with pytest.raises(MeasureError, match="lengths differ"):
        intercept(LEVELS, fundamental, product[:-1])
    with pytest.raises(MeasureError, match="not strictly increasing"):
        intercept(LEVELS[::-1], fundamental, product)
    uneven = LEVELS.copy()
    uneven[3] += 0.5
    with pytest.raises(MeasureError, match="evenly spaced"):
        intercept(uneven, fundamental, product)
    with pytest.raises(MeasureError, match="not an array"):
        intercept(LEVELS, fundamental, ["-60 dBm"] * LEVELS.size)
    with pytest.raises(MeasureError, match="two sides"):
        worse_intercept(LEVELS, (fundamental,), (product,))


def cubic_gains_db(a1, a3, levels=FINE_LEVELS):
    return np.array([20 * math.log10(abs(a1 + 0.75 * a3 * amplitude(level) ** 2) / a1)
                     for level in levels])


def test_known_cubic_gives_its_p1db():
    a1, a3 = 10.0, -400.0
    expected = float(dbm(math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * a1 / -a3)))
    result = input_p1db(FINE_LEVELS, cubic_gains_db(a1, a3))
    print(f"P1dB {result:.3f} dBm against {expected:.3f} dBm, IIP3 less P1dB "
          f"{cubic_iip3_dbm(a1, a3) - result:.2f} dB")
    assert result == pytest.approx(expected, abs=0.05)
    assert cubic_iip3_dbm(a1, a3) - result == pytest.approx(9.64, abs=0.06)


def test_expansion_and_a_late_reference_are_refused():
    with pytest.raises(MeasureError, match="never falls"):
        input_p1db(FINE_LEVELS, cubic_gains_db(10.0, 400.0))
    late = FINE_LEVELS[50:]
    with pytest.raises(MeasureError, match="no reference"):
        input_p1db(late, cubic_gains_db(10.0, -400.0, late))
    with pytest.raises(MeasureError, match="non-finite"):
        input_p1db(FINE_LEVELS, np.full(FINE_LEVELS.size, np.inf))


def test_search_keeps_code_0_then_each_clear_rise():
    # 0.2 dB a code up to code 7, then falling
    rising = [0.2 * code if code <= 7 else 1.4 - 0.3 * (code - 7) for code in range(16)]
    assert search_code(rising, 0.0) == 7
    assert search_code(rising, 0.33) == 6
    falling = rising[::-1]
    assert search_code(falling, 0.0) == 8
    assert search_code(falling, 0.33) == 8
    print("rising then falling: 7 at 0 dB, 6 at 0.33 dB; mirrored: 8 at both")


def test_search_ties_and_early_peaks():
    assert search_code([1.0] * 16, 0.0) == 0
    assert search_code([3.0] + [2.0] * 15, 0.0) == 0
    assert search_code([0.0] * 15 + [0.34], 0.33) == 15
    assert search_code([0.0] * 15 + [0.32], 0.33) == 0


def test_search_refuses_bad_input():
    with pytest.raises(MeasureError, match="15 values"):
        search_code([0.0] * 15, 0.0)
    with pytest.raises(MeasureError, match="non-finite"):
        search_code([0.0] * 15 + [np.nan], 0.0)
    with pytest.raises(MeasureError, match="negative"):
        search_code([0.0] * 16, -0.1)
    with pytest.raises(MeasureError, match="not a number"):
        search_code([0.0] * 16, "0.33 dB")
