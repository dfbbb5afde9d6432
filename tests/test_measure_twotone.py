"""Tests of the two-tone products and the tone envelope."""

import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

from measure import MeasureError  # noqa: E402
from measure.tone import envelope, two_tone_products  # noqa: E402
from measure.transient import settle_time  # noqa: E402

F_LOW, F_HIGH = 2.44e9, 2.45e9
PERIOD = 100e-9


def uneven_time(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.4, 1.0, int(2.6 * stop / step)))))
    return t[t <= stop]


def two_tone_record(low, high, below, above, start=20e-9):
    """Tones and third-order products of known peak amplitudes, with DC."""
    t = uneven_time(start + PERIOD * 1.01, 10e-12)
    v = (0.3 + low * np.sin(2 * np.pi * F_LOW * t + 0.4) + high * np.sin(2 * np.pi * F_HIGH * t + 1.1)
         + below * np.sin(2 * np.pi * (2 * F_LOW - F_HIGH) * t + 0.2)
         + above * np.sin(2 * np.pi * (2 * F_HIGH - F_LOW) * t - 0.9))
    return t, v


def test_known_products_in_the_right_bins():
    print("two tones with products 40 and 46 dB down")
    t, v = two_tone_record(0.1, 0.08, 1e-3, 4e-4)
    result = two_tone_products(t, v, F_LOW, F_HIGH, 20e-9, PERIOD)
    assert result.fundamental_v == pytest.approx((0.1, 0.08), rel=2e-3)
    assert result.product_v[0] == pytest.approx(1e-3, rel=1e-2)
    assert result.product_v[1] == pytest.approx(4e-4, rel=2e-2)


def test_sides_swapped_are_seen():
    t, v = two_tone_record(0.08, 0.1, 4e-4, 1e-3)
    result = two_tone_products(t, v, F_LOW, F_HIGH, 20e-9, PERIOD)
    assert result.fundamental_v[0] < result.fundamental_v[1]
    assert result.product_v[0] == pytest.approx(4e-4, rel=2e-2)
    assert result.product_v[1] == pytest.approx(1e-3, rel=1e-2)


def test_short_record_and_odd_period_fail():
    t, v = two_tone_record(0.1, 0.1, 1e-3, 1e-3)
    with pytest.raises(MeasureError, match="does not cover"):
        two_tone_products(t, v, F_LOW, F_HIGH, 30e-9, PERIOD)
    with pytest.raises(MeasureError, match="whole cycles"):
        two_tone_products(t, v, F_LOW, F_HIGH, 20e-9, 75e-9)
    with pytest.raises(MeasureError):
        two_tone_products(t[:3], v[:3], F_LOW, F_HIGH, 0.0, PERIOD)
    with pytest.raises(MeasureError):
        two_tone_products(t, v * np.nan, F_LOW, F_HIGH, 20e-9, PERIOD)


def test_envelope_follows_a_step_and_settles():
    print("tone stepping from 0.1 to 0.05 V at 30 ns, with a 2 ns decay")
    t = uneven_time(60e-9, 10e-12)
    amplitude = np.where(t < 30e-9, 0.1, 0.05 + 0.05 * np.exp(-np.clip(t - 30e-9, 0, None) / 2e-9))
    v = 0.2 + amplitude * np.sin(2 * np.pi * F_LOW * t)
    times, levels = envelope(t, v, F_LOW, 0.0, t[-1])
    assert levels[times < 29e-9] == pytest.approx(0.1, rel=2e-3)
    assert levels[-1] == pytest.approx(0.05, rel=2e-3)
    after = times > 30e-9
    settle = settle_time(times[after], levels[after], 30e-9 + 0.5 / F_LOW, 0.05,
                         1 - 10 ** (-0.5 / 20))
    # 0.05 exp(-x / 2 ns) falls within 5.6% of 0.05 after 2 ns ln(1 / 0.056), 5.8 ns
    assert settle + 0.5 / F_LOW == pytest.approx(5.77e-9, abs=0.3e-9)


def test_envelope_refuses_a_window_outside_the_record():
    t = uneven_time(10e-9, 10e-12)
    v = np.sin(2 * np.pi * F_LOW * t)
    with pytest.raises(MeasureError, match="outside the record"):
        envelope(t, v, F_LOW, 0.0, 20e-9)
    with pytest.raises(MeasureError, match="time step"):
        envelope(t[::8], v[::8], F_LOW, 0.0, 9e-9)
