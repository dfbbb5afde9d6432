"""Tests of the calibration figures."""

import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent)]

from measure import MeasureError, calloss  # noqa: E402
from measure.calloss import cal_loss_db, done_time_us, enable_edge_time  # noqa: E402

S21 = [8.0, 9.1, 10.3, 11.6, 12.5, 13.4, 14.6, 15.0, 15.1, 15.2, 14.8, 14.1, 13.0, 11.7, 10.2, 9.0]
VDD = 1.8


def test_loss_known_answer_both_orders():
    assert cal_loss_db(S21, 6) == pytest.approx(0.6)
    assert cal_loss_db(S21, 9) == 0.0
    assert cal_loss_db(S21[::-1], 15 - 6) == pytest.approx(0.6)
    assert cal_loss_db(S21[::-1], 0) == pytest.approx(6.2)
    assert cal_loss_db(S21, np.int64(12)) == pytest.approx(2.2)


@pytest.mark.parametrize("s21,code,message", [
    (S21, 16, "outside 0..15"),
    (S21, -1, "outside 0..15"),
    (S21, None, "must be an integer"),
    (S21, 3.0, "must be an integer"),
    (S21, True, "must be an integer"),
    (S21[:15], 3, "15 values, expected 16"),
    (S21[:15] + [float("nan")], 3, "non-finite"),
])
def test_loss_refusals(s21, code, message):
    with pytest.raises(MeasureError, match=message):
        cal_loss_db(s21, code)


def waveform(t, t_rise, high=VDD, ramp=10e-9):
    return np.clip((t - t_rise) / ramp, 0, 1) * high


T = np.concatenate((np.linspace(0, 0.5e-6, 51), np.linspace(0.5e-6 + 1e-9, 3e-6, 997)))


def test_done_time_from_the_enable_edge():
    en = waveform(T, 0.5e-6)
    done = waveform(T, 1.7e-6)
    t_en = enable_edge_time(T, en, VDD)
    assert t_en == pytest.approx(0.5e-6 + 5e-9, abs=1e-12)
    assert done_time_us(T, done, t_en, VDD) == pytest.approx(1.2, abs=1e-6)


def test_done_that_never_rises_has_no_figure():
    with pytest.raises(MeasureError, match="never rises"):
        done_time_us(T, np.zeros_like(T), 0.5e-6, VDD)
    with pytest.raises(MeasureError, match="never rises"):
        done_time_us(T, waveform(T, 1.7e-6, high=0.6), 0.5e-6, VDD)


def test_done_high_at_enable_or_falling_back_is_refused():
    with pytest.raises(MeasureError, match="already"):
        done_time_us(T, np.full_like(T, VDD), 0.5e-6, VDD)
    glitch = waveform(T, 1.0e-6) - waveform(T, 1.3e-6)
    with pytest.raises(MeasureError, match="falls back"):
        done_time_us(T, glitch, 0.5e-6, VDD)


def test_missing_or_bad_transient():
    with pytest.raises(MeasureError, match="0 values"):
        done_time_us([], [], 0.5e-6, VDD)
    with pytest.raises(MeasureError, match="outside the record"):
        done_time_us(T, waveform(T, 1.7e-6), 5e-6, VDD)
    with pytest.raises(MeasureError, match="vdd must be positive"):
        done_time_us(T, waveform(T, 1.7e-6), 0.5e-6, 0.0)


# supply step ahead of a strobe

def strobe_train(t, period=60e-9, first=100e-9, count=16, vdd=1.8):
    edges = first + period * np.arange(count)
    return np.where(np.any((t[:, None] >= edges) & (t[:, None] < edges + 20e-9), axis=1), vdd, 0.0)


def step_at(t, when):
    return np.where(t >= when, 1.0, 0.0)


def test_step_lead_before_named_strobe():
    t = np.arange(0, 1.2e-6, 0.1e-9)
    strobe = strobe_train(t)
    lead = calloss.step_lead(t, step_at(t, 100e-9 + 5 * 60e-9 - 6e-9), strobe, 1.8, 5, 10e-9)
    assert lead == pytest.approx(6e-9, abs=0.2e-9)


def test_step_lead_refuses_wrong_strobe():
    t = np.arange(0, 1.2e-6, 0.1e-9)
    with pytest.raises(MeasureError, match="code 4"):
        calloss.step_lead(t, step_at(t, 100e-9 + 4 * 60e-9 - 6e-9), strobe_train(t), 1.8, 5,
                          10e-9)


def test_step_lead_refuses_early_step():
    t = np.arange(0, 1.2e-6, 0.1e-9)
    with pytest.raises(MeasureError, match="over 10 ns"):
        calloss.step_lead(t, step_at(t, 100e-9 + 5 * 60e-9 - 25e-9), strobe_train(t), 1.8, 5,
                          10e-9)


def test_step_lead_refuses_missing_or_double_step():
    t = np.arange(0, 1.2e-6, 0.1e-9)
    with pytest.raises(MeasureError, match="0 supply steps"):
        calloss.step_lead(t, np.zeros_like(t), strobe_train(t), 1.8, 5, 10e-9)
    double = step_at(t, 200e-9) - step_at(t, 250e-9) + step_at(t, 394e-9)
    with pytest.raises(MeasureError, match="2 supply steps"):
        calloss.step_lead(t, double, strobe_train(t), 1.8, 5, 10e-9)


def test_step_lead_refuses_step_after_last_strobe():
    t = np.arange(0, 1.2e-6, 0.1e-9)
    with pytest.raises(MeasureError, match="no strobe follows"):
        calloss.step_lead(t, step_at(t, 1.1e-6), strobe_train(t), 1.8, 15, 10e-9)
