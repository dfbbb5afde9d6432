"""Tests of the model fits."""

import math
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent)]

from measure import MeasureError  # noqa: E402
from measure.modelfit import (fit_cubic, fit_low_gain, fit_stage2, fit_tank,  # noqa: E402
                              model_parameters, peak_db)

FREQ = np.linspace(1.8e9, 3.2e9, 281)
TRIM_F0 = 2.44e9 * np.linspace(1.13, 0.88, 16)


def tank(k, f0, q, freq=FREQ):
    return k / (1 + 1j * q * (freq / f0 - f0 / freq))


def stage1(freq=FREQ):
    # a real stage 1 is broader and leans, so give it a slope across the band
    return tank(2.1, 2.47e9, 2.2, freq) * (1 + 0.05 * (freq / 2.44e9 - 1))


def stage2_by_code(k=1.6, q=4.3, centres=TRIM_F0, k_tilt=0.8, q_tilt=-1.1):
    return [tank(k * (f0 / 2.44e9) ** k_tilt, f0, q * (f0 / 2.44e9) ** q_tilt) for f0 in centres]


def test_known_tank_is_recovered():
    fit = fit_tank(FREQ, tank(2.3, 2.47e9, 3.1))
    print(f"tank fit: {fit}")
    assert fit.k == pytest.approx(2.3, rel=0.01)
    assert fit.f0 == pytest.approx(2.47e9, rel=0.01)
    assert fit.q == pytest.approx(3.1, rel=0.05)
    assert fit.residual_db < 1e-6
    assert fit.points >= 5


def test_factor_two_in_gain_and_q_is_seen():
    fit = fit_tank(FREQ, tank(4.6, 2.47e9, 6.2))
    assert fit.k == pytest.approx(4.6, rel=0.01)
    assert fit.q == pytest.approx(6.2, rel=0.05)


def test_leaning_tank_reports_its_residual():
    fit = fit_tank(FREQ, stage1())
    print(f"leaning tank fit: {fit}")
    assert 1e-4 < fit.residual_db < 0.5
    assert fit.k == pytest.approx(2.1, rel=0.03)
    assert fit.f0 == pytest.approx(2.47e9, rel=0.01)


def test_stage2_joint_fit_recovers_shared_gain_q_and_each_centre():
    fit = fit_stage2(FREQ, stage2_by_code())
    print(f"stage 2 fit: k2 {fit.k:.5g}, q2 {fit.q:.5g}, tilts {fit.k_tilt:.3g} {fit.q_tilt:.3g}, "
          f"residual {fit.residual_db:.2g} dB")
    assert fit.k == pytest.approx(1.6, rel=0.01)
    assert fit.q == pytest.approx(4.3, rel=0.05)
    assert fit.k_tilt == pytest.approx(0.8, abs=0.02)
    assert fit.q_tilt == pytest.approx(-1.1, abs=0.05)
    assert len(fit.f0) == 16
    assert np.allclose(fit.f0, TRIM_F0, rtol=0.001)


def test_stage2_tilt_beyond_a_tank_fails():
    with pytest.raises(MeasureError, match="tilt"):
        fit_stage2(FREQ, stage2_by_code(k_tilt=4.0))


@pytest.mark.parametrize("c3", [-0.8, 0.3])
def test_known_cubic_is_recovered(c3):
    level_in = np.array([0.02, 0.05, 0.1, 0.15])
    level_out = 3.0 * level_in * (1 + 0.75 * c3 * level_in ** 2)
    fit = fit_cubic(level_in, level_out)
    print(f"cubic fit for c3 = {c3}: {fit}")
    assert fit.g0 == pytest.approx(3.0, rel=1e-6)
    assert fit.c3 == pytest.approx(c3, rel=0.01)


def test_cubic_levels_in_either_order_agree():
    level_in = np.array([0.02, 0.05, 0.1, 0.15])
    level_out = 3.0 * level_in * (1 - 0.6 * level_in ** 2)
    forward = fit_cubic(level_in, level_out)
    backward = fit_cubic(level_in[::-1], level_out[::-1])
    assert forward.c3 == pytest.approx(backward.c3, rel=1e-9)
    assert forward.c3 == pytest.approx(-0.8, rel=0.01)


def test_peak_between_grid_points():
    s21 = 2 * tank(2.0, 2.4433e9, 3.0) * tank(1.5, 2.4433e9, 5.0)
    assert peak_db(FREQ, s21) == pytest.approx(20 * math.log10(6.0), abs=0.01)
    assert peak_db(FREQ, 2 * s21) == pytest.approx(20 * math.log10(12.0), abs=0.01)


def test_model_parameters_name_every_code():
    params = model_parameters(fit_tank(FREQ, stage1()), fit_cubic([0.02, 0.05, 0.1], [0.06, 0.15, 0.3]),
                              fit_stage2(FREQ, stage2_by_code()),
                              fit_cubic([0.02, 0.05, 0.1], [0.06, 0.15, 0.3]), 7,
                              *low_gain_fit())
    assert params["code"] == 7
    assert params["f02_15"] < params["f02_0"]
    assert {"k1", "f01", "q1", "c31", "k2", "q2", "c32"} <= set(params)


# low gain, the shunt on d1

LG_LEVELS = np.array([0.02, 0.1, 0.2, 0.35])
HIGH_GAIN = tank(6.4, 2.57e9, 5.9)


def cubic_levels(g0, c3, level_in=LG_LEVELS):
    return g0 * level_in * (1 + 0.75 * c3 * level_in ** 2)


def at_centre(h):
    return float(np.interp(2.44e9, FREQ, np.abs(h)))


def low_gain_fit(k=1.4, f0=2.72e9, q=1.25, c3=-1.0):
    d1 = tank(k, f0, q)
    return fit_low_gain(FREQ, d1, LG_LEVELS, cubic_levels(at_centre(d1), c3),
                        fit_tank(FREQ, HIGH_GAIN))


@pytest.mark.parametrize("q", [1.25, 0.9])
def test_low_gain_stage1_is_recovered(q):
    # the high-gain fit refuses a Q under 1, the low-gain fit takes it
    tank_fit, cubic = low_gain_fit(q=q)
    print(f"low-gain fit at q {q}: {tank_fit}, {cubic}")
    assert tank_fit.k == pytest.approx(1.4, rel=0.01)
    assert tank_fit.f0 == pytest.approx(2.72e9, rel=0.01)
    assert tank_fit.q == pytest.approx(q, rel=0.05)
    assert cubic.c3 == pytest.approx(-1.0, rel=0.01)
    assert cubic.g0 == pytest.approx(at_centre(tank(1.4, 2.72e9, q)), rel=1e-3)


def test_low_gain_q_under_one_is_refused_in_high_gain():
    with pytest.raises(MeasureError, match="q = 0.9"):
        fit_tank(FREQ, tank(1.4, 2.72e9, 0.9))


def test_low_gain_set_is_its_own_and_not_the_high_gain_one():
    levels = np.array([0.002, 0.01, 0.02])
    high_cubic = fit_cubic(levels, cubic_levels(6.4, -4.8, levels))
    params = model_parameters(fit_tank(FREQ, HIGH_GAIN), high_cubic,
                              fit_stage2(FREQ, stage2_by_code()), high_cubic, 7,
                              *low_gain_fit(k=0.7, c3=-2.0))
    assert params["k1_lg"] == pytest.approx(0.7, rel=0.01)
    assert params["k1"] == pytest.approx(6.4, rel=0.01)
    assert params["c31_lg"] == pytest.approx(-2.0, rel=0.01)
    assert params["c31"] == pytest.approx(-4.8, rel=0.01)
    assert params["q1_lg"] < params["q1"]


def test_tank_pulled_off_centre_keeps_its_low_gain_fit():
    # d1 near 5 GHz in both modes, as with the coupling capacitor at a tenth,
    # where the shunt moves the gain at 2.44 GHz by under 3 dB
    wide = np.linspace(1e9, 6e9, 201)
    high_gain, d1 = tank(16.3, 5.05e9, 8.1, wide), tank(1.76, 5.05e9, 1.0, wide)
    at_band = [float(np.interp(2.44e9, wide, np.abs(h))) for h in (high_gain, d1)]
    assert 20 * math.log10(at_band[0] / at_band[1]) < 3.0
    tank_fit, cubic = fit_low_gain(wide, d1, LG_LEVELS, cubic_levels(at_band[1], -1.0),
                                   fit_tank(wide, high_gain))
    print(f"off-centre low-gain fit: {tank_fit}, {cubic}")
    assert tank_fit.f0 == pytest.approx(5.05e9, rel=0.01)
    assert cubic.c3 == pytest.approx(-1.0, rel=0.01)


def test_low_gain_sweep_that_misses_the_band_fails():
    high = np.linspace(2.5e9, 3.2e9, 141)
    with pytest.raises(MeasureError, match="misses 2.44e\\+09 Hz"):
        fit_low_gain(high, tank(1.4, 2.9e9, 1.25, high), LG_LEVELS, cubic_levels(1.3, -1.0),
                     fit_tank(high, tank(6.4, 2.9e9, 5.9, high)))


@pytest.mark.parametrize("k_sweep,tone_scale,message", [
    (6.4, 1.0, "k1 6.4 is .* dB under"),
    (5.0, 1.0, "k1 5 is 2.14 dB under"),
    (1.4, 2.0, "differs from the sweep's .* by 6.02 dB"),
    (1.4, 0.5, "by -6.02 dB"),
])
def test_low_gain_run_with_the_shunt_off_fails(k_sweep, tone_scale, message):
    d1 = tank(k_sweep, 2.6e9, 1.3)
    with pytest.raises(MeasureError, match=message):
        fit_low_gain(FREQ, d1, LG_LEVELS, cubic_levels(tone_scale * at_centre(d1), -1.0),
                     fit_tank(FREQ, HIGH_GAIN))


@pytest.mark.parametrize("d1,levels,message", [
    (tank(1.4, 2.72e9, 1.25)[:-1], cubic_levels(1.35, -1.0), "lengths differ"),
    (np.full(FREQ.size, np.nan), cubic_levels(1.35, -1.0), "non-finite"),
    (tank(1.4, 2.72e9, 1.25), cubic_levels(1.35, -1.0)[:3], "lengths differ"),
    (tank(1.4, 2.72e9, 1.25), cubic_levels(1.35, -1.0)[:2], "need at least 3"),
    (tank(1.4, 2.72e9, 1.25), -cubic_levels(1.35, -1.0), "positive"),
])
def test_missing_or_garbled_low_gain_run_fails(d1, levels, message):
    with pytest.raises(MeasureError, match=message):
        fit_low_gain(FREQ, d1, LG_LEVELS, levels, fit_tank(FREQ, HIGH_GAIN))


# refused sweeps

def test_codes_in_reverse_order_fail():
    with pytest.raises(MeasureError, match="code 1 centres"):
        fit_stage2(FREQ, stage2_by_code()[::-1])


def test_two_codes_exchanged_fail():
    sweeps = stage2_by_code()
    sweeps[5], sweeps[6] = sweeps[6], sweeps[5]
    with pytest.raises(MeasureError, match="code 6 centres"):
        fit_stage2(FREQ, sweeps)


def test_stage1_sweeps_given_as_stage2_fail():
    # stage 1's centre hardly moves with code
    sweeps = [stage1() * (1 + 1e-4 * code) for code in range(16)]
    with pytest.raises(MeasureError, match="out of order, or the stages swapped"):
        fit_stage2(FREQ, sweeps)


def test_stage2_sweeps_given_as_stage1_fail():
    with pytest.raises(MeasureError, match="1-D array"):
        fit_tank(FREQ, np.array(stage2_by_code()))


def test_missing_code_fails():
    with pytest.raises(MeasureError, match="15 responses"):
        fit_stage2(FREQ, stage2_by_code()[:15])


@pytest.mark.parametrize("freq,h,message", [
    ([], [], "frequency: 0 values"),
    (FREQ, np.where(FREQ > 2.5e9, np.nan, tank(2.0, 2.44e9, 3.0)), "non-finite"),
    (FREQ, tank(2.0, 2.44e9, 3.0)[:-1], "lengths differ"),
    (FREQ[::-1], tank(2.0, 2.44e9, 3.0), "not strictly increasing"),
])
def test_empty_nan_or_garbled_sweep_fails(freq, h, message):
    with pytest.raises(MeasureError, match=message):
        fit_tank(freq, h)


@pytest.mark.parametrize("f0", [1.6e9, 3.4e9])
def test_peak_at_the_sweep_edge_fails(f0):
    with pytest.raises(MeasureError, match="sweep's edge"):
        fit_tank(FREQ, tank(2.0, f0, 3.0))
    with pytest.raises(MeasureError, match="sweep's edge"):
        peak_db(FREQ, tank(2.0, f0, 3.0))


def test_stage2_code_off_the_sweep_fails():
    centres = TRIM_F0.copy()
    centres[0] = 3.5e9
    with pytest.raises(MeasureError, match="code 0: the peak is at the sweep's edge"):
        fit_stage2(FREQ, stage2_by_code(centres=centres))


def test_response_that_is_no_tank_fails():
    double = tank(2.0, 2.35e9, 12.0) + tank(2.0, 2.55e9, 12.0)
    with pytest.raises(MeasureError, match="misses by"):
        fit_tank(FREQ, double)


@pytest.mark.parametrize("q,message", [(0.5, "q = 0.5"), (150.0, "q = 150")])
def test_q_outside_its_range_fails(q, message):
    freq = np.linspace(0.5e9, 9e9, 4001)
    with pytest.raises(MeasureError, match=message):
        fit_tank(freq, tank(2.0, 2.44e9, q, freq))


def test_too_few_points_in_the_peak_fails():
    coarse = np.linspace(1.8e9, 3.2e9, 15)
    with pytest.raises(MeasureError, match="points within 3 dB"):
        fit_tank(coarse, tank(2.0, 2.44e9, 20.0, coarse))


@pytest.mark.parametrize("level_in,level_out,message", [
    ([0.02, 0.05], [0.06, 0.15], "need at least 3"),
    ([0.02, 0.05, 0.05], [0.06, 0.15, 0.15], "repeat"),
    ([0.02, 0.05, float("nan")], [0.06, 0.15, 0.3], "non-finite"),
    ([0.02, 0.05, 0.1], [0.06, -0.15, 0.3], "positive"),
    ([0.02, 0.05, 0.1], [0.06, 0.15, 0.3, 0.4], "lengths differ"),
    ([0.02, 0.05, 0.1], [0.06, 0.16, 0.2], "misses by"),
])
def test_bad_cubic_levels_fail(level_in, level_out, message):
    with pytest.raises(MeasureError, match=message):
        fit_cubic(level_in, level_out)


def test_levels_beyond_one_db_of_compression_fail():
    level_in = np.array([0.5, 0.6, 0.7])
    level_out = 3.0 * level_in * (1 - 0.75 * 1.0 * level_in ** 2)
    with pytest.raises(MeasureError, match="1 dB at"):
        fit_cubic(level_in, level_out)


def test_fit_that_runs_out_of_iterations_fails(monkeypatch):
    monkeypatch.setattr("measure.modelfit.MAX_ITERATIONS", 1)
    with pytest.raises(MeasureError, match="did not converge in 1 iterations"):
        fit_tank(FREQ, stage1())


def test_low_gain_poor_tank_fit_is_reported_not_refused():
    # a second resonance leaves a residual far over 0.5 dB, which the bench prints for its row
    d1 = tank(1.4, 2.35e9, 12.0) + tank(1.4, 2.55e9, 12.0)
    tank_fit, _ = fit_low_gain(FREQ, d1, LG_LEVELS, cubic_levels(at_centre(d1), -1.0),
                               fit_tank(FREQ, HIGH_GAIN))
    print(f"residual of a two-resonance response: {tank_fit.residual_db:.3g} dB")
    assert tank_fit.residual_db > 1.0
    clean, _ = low_gain_fit()
    assert clean.residual_db < 0.1
