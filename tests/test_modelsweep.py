"""Tests of the model's level and trim sweeps in ngspice."""

import json
import math
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT), str(HERE)]

from measure import MeasureError  # noqa: E402
from modelcase import TRIM_F0, parameters  # noqa: E402
from measure.intercept import input_p1db, worse_intercept  # noqa: E402
from measure.modelsweep import (code_tone_levels, offset_centres, read_model_params,  # noqa: E402
                                single_tone_sweep, two_tone_sweep)
from measure.vamodel import compile_model, dbm_available, emf_from_dbm, model_s21  # noqa: E402

TWO_TONE_LEVELS = np.arange(-46.0, -29.0, 2.0)
SINGLE_TONE_LEVELS = np.arange(-50.0, -9.99, 0.5)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return compile_model(ROOT / "model" / "lna.va", tmp_path_factory.mktemp("osdi"))


def test_stage1_cubic_gives_its_iip3_and_p1db(osdi, tmp_path):
    # code 7 is centred on 2.44 GHz, so neither tank tilts the tones
    params = parameters(c31=-20.0, f02_7=2.44e9)
    expected = dbm_available(math.sqrt(4 / (3 * 20.0)))
    sweep = two_tone_sweep(osdi, params, 7, TWO_TONE_LEVELS, tmp_path)
    side, result = worse_intercept(TWO_TONE_LEVELS, sweep.fundamentals_dbm, sweep.products_dbm)
    gains = single_tone_sweep(osdi, params, 7, SINGLE_TONE_LEVELS, tmp_path)
    p1db = input_p1db(SINGLE_TONE_LEVELS, gains)
    print(f"IIP3 {result.iip3_dbm:.3f} dBm against {expected:.3f} dBm (side {side}), IM3 slope "
          f"{result.im3_slope:.3f}, P1dB {p1db:.3f} dBm, gain {gains[0]:.3f} dB")
    assert result.iip3_dbm == pytest.approx(expected, abs=0.2)
    assert result.im3_slope == pytest.approx(3.0, abs=0.05)
    assert expected - p1db == pytest.approx(9.64, abs=0.2)
    assert gains[0] == pytest.approx(20 * math.log10(6.0), abs=0.05)


def test_stage2_cubic_is_referred_through_stage1(osdi, tmp_path):
    # stage 2 sees k1 times the EMF, so its IIP3 falls by 20 log10(k1)
    params = parameters(c32=-2.0, f02_7=2.44e9)
    expected = dbm_available(math.sqrt(4 / (3 * 2.0)) / params["k1"])
    sweep = two_tone_sweep(osdi, params, 7, TWO_TONE_LEVELS, tmp_path)
    result = worse_intercept(TWO_TONE_LEVELS, sweep.fundamentals_dbm, sweep.products_dbm)[1]
    print(f"IIP3 {result.iip3_dbm:.3f} dBm against {expected:.3f} dBm")
    assert result.iip3_dbm == pytest.approx(expected, abs=0.2)


def test_low_gain_sweeps_take_the_low_gain_cubic(osdi, tmp_path):
    # the high-gain cubic is ten times stronger, so taking it would move the IIP3 by 10 dB
    params = parameters(c31=-50.0, c31_lg=-5.0, f01_lg=2.44e9, f02_7=2.44e9)
    expected = dbm_available(math.sqrt(4 / (3 * 5.0)))
    levels = TWO_TONE_LEVELS + 10
    sweep = two_tone_sweep(osdi, params, 7, levels, tmp_path, mode=1)
    side, result = worse_intercept(levels, sweep.fundamentals_dbm, sweep.products_dbm)
    gains = single_tone_sweep(osdi, params, 7, SINGLE_TONE_LEVELS + 10, tmp_path, mode=1)
    p1db = input_p1db(SINGLE_TONE_LEVELS + 10, gains)
    print(f"low gain: IIP3 {result.iip3_dbm:.3f} dBm against {expected:.3f} dBm, P1dB "
          f"{p1db:.3f} dBm, gain {gains[0]:.3f} dB")
    assert result.iip3_dbm == pytest.approx(expected, abs=0.2)
    assert expected - p1db == pytest.approx(9.64, abs=0.2)
    assert gains[0] == pytest.approx(20 * math.log10(1.5), abs=0.05)


def test_unknown_mode_fails_before_any_run(osdi, tmp_path):
    with pytest.raises(MeasureError, match="gain mode 2"):
        two_tone_sweep(osdi, parameters(), 7, TWO_TONE_LEVELS, tmp_path, mode=2)
    with pytest.raises(MeasureError, match="gain mode 2"):
        single_tone_sweep(osdi, parameters(), 7, SINGLE_TONE_LEVELS, tmp_path, mode=2)
    assert not list(tmp_path.glob("*.cir"))


def test_code_tones_follow_the_ac_gain(osdi, tmp_path):
    params = parameters()
    levels = code_tone_levels(osdi, params, -40.0, tmp_path)
    s21 = model_s21(osdi, params, range(16), [2.43e9, 2.44e9, 2.45e9], tmp_path)
    expected = [20 * math.log10(abs(s21[code][1]) * emf_from_dbm(-40.0) / 2) for code in range(16)]
    error = max(abs(a - b) for a, b in zip(levels, expected))
    print(f"tone levels match |S21| EMF / 2 within {error:.4f} dB over sixteen codes")
    assert error < 0.02
    assert int(np.argmax(levels)) == int(np.argmax(expected))


def test_offset_scales_every_centre_and_nothing_else():
    params = parameters()
    shifted = offset_centres(params, -0.15)
    for key, value in params.items():
        scale = 0.85 if key.startswith("f02_") else 1.0
        assert shifted[key] == pytest.approx(value * scale, rel=1e-12), key
    with pytest.raises(MeasureError, match="outside"):
        offset_centres(params, -1.0)


def test_fitted_parameters_are_read_and_checked(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(dict(parameters(), code=4)))
    assert read_model_params(path)["code"] == 4

    # refuse missing, garbled and incomplete files
    with pytest.raises(MeasureError, match="no model parameters"):
        read_model_params(tmp_path / "absent.json")
    path.write_text('{"k1": 2.0, ')
    with pytest.raises(MeasureError, match="not JSON"):
        read_model_params(path)
    path.write_text("[1, 2]")
    with pytest.raises(MeasureError, match="expected an object"):
        read_model_params(path)
    incomplete = dict(parameters(), code=4)
    del incomplete["c32"]
    path.write_text(json.dumps(incomplete))
    with pytest.raises(MeasureError, match="missing \\['c32'\\]"):
        read_model_params(path)
    high_gain_only = dict(parameters(), code=4)
    del high_gain_only["k1_lg"]
    path.write_text(json.dumps(high_gain_only))
    with pytest.raises(MeasureError, match="missing \\['k1_lg'\\]"):
        read_model_params(path)
    for code in ("4", 16, True):
        path.write_text(json.dumps(dict(parameters(), code=code)))
        with pytest.raises(MeasureError, match="code"):
            read_model_params(path)
    path.write_text(json.dumps(dict(parameters(f02_3=-1.0), code=4)))
    with pytest.raises(MeasureError, match="f02_3"):
        read_model_params(path)
    path.write_text(json.dumps(dict(parameters(f01_lg=0.0), code=4)))
    with pytest.raises(MeasureError, match="f01_lg"):
        read_model_params(path)
    print("missing, garbled and incomplete parameter files are refused")
