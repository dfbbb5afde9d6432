"""Tests of the tone gain."""

import math
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

from measure import MeasureError  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from measure.tone import dbm_from_peak, tone_amplitude, tone_gain_db  # noqa: E402
from test_measure_ngspice import run_deck  # noqa: E402

F = 2.44e9
T = 1 / F


def record(amplitude, cycles=30.0, points_per_cycle=20, seed=7):
    """Non-uniform time steps between 0.3 and 1 times T / points_per_cycle, with DC
    and a third harmonic added to the tone."""
    rng = np.random.default_rng(seed)
    h = T / points_per_cycle
    t = np.concatenate(([0.0], np.cumsum(h * rng.uniform(0.3, 1.0, int(3 * cycles * points_per_cycle)))))
    t = t[t <= cycles * T]
    v = 0.4 + amplitude * np.sin(2 * np.pi * F * t + 0.7) + 0.03 * np.sin(2 * np.pi * 3 * F * t + 0.2)
    return t, v


def test_known_tone_power_with_dc_harmonic_and_uneven_steps():
    # 0.1 V peak on 50 ohm: 0.1^2 / (2 * 50) = 1e-4 W = -10 dBm
    assert dbm_from_peak(0.1) == pytest.approx(-10.0, abs=1e-12)
    t, v = record(0.1)
    tone = tone_amplitude(t, v, F, t_start=1.37 * T)
    assert tone.n_cycles == 28
    assert tone.t_stop == pytest.approx(29.37 * T)
    assert tone.amplitude_v == pytest.approx(0.1, rel=1e-3)
    assert tone_gain_db(t, v, F, 1.37 * T, p_in_available_dbm=-25) == pytest.approx(15.0, abs=0.01)


def test_factor_two_in_amplitude_is_seen():
    t, v = record(0.2)
    gain = tone_gain_db(t, v, F, 1.37 * T, p_in_available_dbm=-25)
    assert gain == pytest.approx(15.0 + 20 * math.log10(2), abs=0.01)
    assert abs(gain - 15.0) > 6.0


def test_ten_cycles_is_enough_and_fewer_fails():
    t, v = record(0.1, cycles=10.5)
    assert tone_amplitude(t, v, F, t_start=0.4 * T).n_cycles == 10
    with pytest.raises(MeasureError, match="9 whole tone cycles"):
        tone_amplitude(t, v, F, t_start=0.6 * T)


def test_coarse_steps_are_refused():
    t, v = record(0.1, points_per_cycle=5)
    with pytest.raises(MeasureError, match="time step"):
        tone_amplitude(t, v, F, t_start=T)


@pytest.mark.parametrize("t,v,start,message", [
    ([], [], 0.0, "time: 0 values"),
    ([0, 1e-12, 2e-12, 3e-12], [0, 1, 2, 3, 4], 0.0, "lengths differ"),
    ([0, 1e-12, 2e-12, 3e-12], [0, 1, float("nan"), 2], 0.0, "v\\(out\\): non-finite"),
    ([0, 2e-12, 1e-12, 3e-12], [0, 1, 2, 3], 0.0, "time: not strictly increasing"),
    ([0, 1e-12, 2e-12, 3e-12], [0, 1, 2, 3], 5e-12, "start time .* outside the record"),
])
def test_missing_or_bad_data_fails(t, v, start, message):
    with pytest.raises(MeasureError, match=message):
        tone_amplitude(t, v, F, t_start=start)


def test_ngspice_divider_has_zero_gain(tmp_path):
    # 0.2 V peak EMF through 50 ohm into 50 ohm: available -10 dBm, delivered -10 dBm
    run_deck("tone_divider.cir", tmp_path)
    data = read_wrdata(tmp_path / "tone_out.dat", ["v(out)"])
    assert len(set(np.round(np.diff(data.scale), 15))) > 2  # ngspice's steps are uneven
    gain = tone_gain_db(data.scale, data["v(out)"], F, t_start=1.0e-9, p_in_available_dbm=-10)
    assert gain == pytest.approx(0.0, abs=0.02)
