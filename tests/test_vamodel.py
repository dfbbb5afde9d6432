"""Tests of the Verilog-A model in ngspice."""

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
from measure.modelfit import peak_db  # noqa: E402
from measure.vamodel import (IIP3_TO_P1DB_DB, compile_model, dbm_available,  # noqa: E402
                             emf_from_dbm, first_drop, iip3_from_tones, model_iip3_p1db, model_s21)

FREQ = np.linspace(2.0e9, 2.9e9, 901)


def closed_form(params, code, freq=FREQ, mode=0):
    k1, f01, q1 = (params[name + ("_lg" if mode else "")] for name in ("k1", "f01", "q1"))
    h1 = k1 / (1 + 1j * q1 * (freq / f01 - f01 / freq))
    f02 = params[f"f02_{code}"]
    k2 = params["k2"] * (f02 / 2.44e9) ** params["k2_tilt"]
    q2 = params["q2"] * (f02 / 2.44e9) ** params["q2_tilt"]
    h2 = k2 / (1 + 1j * q2 * (freq / f02 - f02 / freq))
    return 2 * h1 * h2


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return compile_model(ROOT / "model" / "lna.va", tmp_path_factory.mktemp("osdi"))


def test_peak_is_twice_k1_k2_at_a_shared_centre(osdi, tmp_path):
    # stage 2's gain follows (f02 / 2.44 GHz) ** k2_tilt
    for code in (0, 9, 15):
        params = parameters(f01=float(TRIM_F0[code]))
        s21 = model_s21(osdi, params, [code], FREQ, tmp_path)[code]
        top = int(np.argmax(np.abs(s21)))
        print(f"code {code}: peak {peak_db(FREQ, s21):.4f} dB at {FREQ[top] / 1e9:.4f} GHz, "
              f"centre {TRIM_F0[code] / 1e9:.4f} GHz")
        k2 = 1.5 * (TRIM_F0[code] / 2.44e9) ** 0.8
        assert peak_db(FREQ, s21) == pytest.approx(20 * math.log10(2 * 2.0 * k2), abs=0.1)
        assert FREQ[top] == pytest.approx(TRIM_F0[code], rel=0.005)
        # check the sign at resonance
        assert abs(np.angle(s21[top])) < 0.1


def test_every_code_matches_the_closed_form(osdi, tmp_path):
    params = parameters()
    s21 = model_s21(osdi, params, range(16), FREQ, tmp_path)
    assert sorted(s21) == list(range(16))
    for code, response in s21.items():
        expected = closed_form(params, code)
        error_db = np.max(np.abs(20 * np.log10(np.abs(response / expected))))
        error_rad = np.max(np.abs(np.angle(response / expected)))
        assert error_db < 0.01 and error_rad < 0.01, f"code {code}: {error_db:.3g} dB, {error_rad:.3g} rad"
    print("sixteen codes match 2 H1 H2 within 0.01 dB")


def test_code_picks_its_own_centre(osdi, tmp_path):
    # a broad stage 1 lets the stage 2 centre show
    params = parameters(q1=1.0, q2=30.0)
    s21 = model_s21(osdi, params, [3, 12], FREQ, tmp_path)
    for code in (3, 12):
        top = FREQ[int(np.argmax(np.abs(s21[code])))]
        print(f"code {code}: peak at {top / 1e9:.4f} GHz, f02_{code} {TRIM_F0[code] / 1e9:.4f} GHz")
        assert top == pytest.approx(TRIM_F0[code], rel=0.005)
    assert abs(TRIM_F0[3] - TRIM_F0[12]) > 0.1 * TRIM_F0[3]


@pytest.mark.parametrize("stage", [1, 2])
def test_iip3_and_p1db_of_one_cubic_stage(osdi, tmp_path, stage):
    params = parameters(f01=2.44e9, f02_7=2.44e9)
    if stage == 1:
        params["c31"] = -0.5
        emf_iip3 = math.sqrt(4 / (3 * 0.5))
    else:
        # stage 2's input is d1, k1 times the EMF
        params["c32"] = -0.2
        emf_iip3 = math.sqrt(4 / (3 * 0.2)) / params["k1"]
    expected = dbm_available(emf_iip3)
    result = model_iip3_p1db(osdi, params, 7, tmp_path)
    print(f"stage {stage}: IIP3 {result.iip3_dbm:.2f} dBm against {expected:.2f} dBm, "
          f"P1dB {result.p1db_dbm:.2f} dBm, gain {result.gain_db:.2f} dB, "
          f"IM3 {result.im3_dbc:.1f} dBc at {result.two_tone_dbm:.1f} dBm a tone")
    assert result.iip3_dbm == pytest.approx(expected, abs=1.0)
    assert result.iip3_dbm - result.p1db_dbm == pytest.approx(-IIP3_TO_P1DB_DB, abs=0.3)
    assert result.gain_db == pytest.approx(20 * math.log10(6.0), abs=0.1)


def test_expanding_model_has_no_p1db(osdi, tmp_path):
    with pytest.raises(MeasureError, match="never falls 1 dB"):
        model_iip3_p1db(osdi, parameters(c31=0.5), 0, tmp_path)


def test_linear_model_has_no_iip3(osdi, tmp_path):
    with pytest.raises(MeasureError, match="no IIP3"):
        model_iip3_p1db(osdi, parameters(), 0, tmp_path)


def test_low_gain_mode_takes_its_own_stage1(osdi, tmp_path):
    # both stage 1 sets and code 7 centred on 2.44 GHz, so each peak is 2 k1 k2
    params = parameters(f01=2.44e9, f01_lg=2.44e9, f02_7=2.44e9)
    for mode, k1 in ((0, 2.0), (1, 0.5)):
        s21 = model_s21(osdi, params, [7], FREQ, tmp_path, mode)[7]
        top = int(np.argmax(np.abs(s21)))
        print(f"mode {mode}: peak {peak_db(FREQ, s21):.4f} dB against "
              f"{20 * math.log10(2 * k1 * 1.5):.4f} dB")
        assert peak_db(FREQ, s21) == pytest.approx(20 * math.log10(2 * k1 * 1.5), abs=0.1)
        assert abs(np.angle(s21[top])) < 0.1


def test_every_code_matches_the_closed_form_in_low_gain(osdi, tmp_path):
    params = parameters()
    s21 = model_s21(osdi, params, range(16), FREQ, tmp_path, mode=1)
    for code, response in s21.items():
        expected = closed_form(params, code, mode=1)
        error_db = np.max(np.abs(20 * np.log10(np.abs(response / expected))))
        error_rad = np.max(np.abs(np.angle(response / expected)))
        assert error_db < 0.01 and error_rad < 0.01, f"code {code}: {error_db:.3g} dB, {error_rad:.3g} rad"
    print("sixteen codes in low gain match 2 H1 H2 within 0.01 dB")


@pytest.mark.parametrize("stage", [1, 2])
def test_iip3_and_p1db_in_low_gain(osdi, tmp_path, stage):
    # a strong high-gain cubic must not reach the low-gain figures
    params = parameters(f01_lg=2.44e9, f02_7=2.44e9, c31=-20.0)
    if stage == 1:
        params["c31_lg"] = -0.5
        emf_iip3 = math.sqrt(4 / (3 * 0.5))
    else:
        params["c32"] = -20.0
        emf_iip3 = math.sqrt(4 / (3 * 20.0)) / params["k1_lg"]
    expected = dbm_available(emf_iip3)
    result = model_iip3_p1db(osdi, params, 7, tmp_path, mode=1)
    print(f"low gain, stage {stage}: IIP3 {result.iip3_dbm:.2f} dBm against {expected:.2f} dBm, "
          f"P1dB {result.p1db_dbm:.2f} dBm, gain {result.gain_db:.2f} dB")
    assert result.iip3_dbm == pytest.approx(expected, abs=1.0)
    assert result.iip3_dbm - result.p1db_dbm == pytest.approx(-IIP3_TO_P1DB_DB, abs=0.3)
    assert result.gain_db == pytest.approx(20 * math.log10(1.5), abs=0.1)


def test_unknown_mode_or_missing_low_gain_parameter_fails(osdi, tmp_path):
    for mode in (2, -1, True):
        with pytest.raises(MeasureError, match="gain mode"):
            model_s21(osdi, parameters(), [0], FREQ, tmp_path, mode)
    params = parameters()
    del params["c31_lg"]
    with pytest.raises(MeasureError, match="missing \\['c31_lg'\\]"):
        model_s21(osdi, params, [0], FREQ, tmp_path, mode=1)
    with pytest.raises(MeasureError, match="missing \\['c31_lg'\\]"):
        model_iip3_p1db(osdi, params, 0, tmp_path, mode=1)


def test_available_power_of_an_emf_behind_50_ohm():
    # 1 V peak gives 1 / (8 * 50) = 2.5 mW, and 0.1 mW needs 0.2 V peak
    assert dbm_available(1.0) == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert emf_from_dbm(-10.0) == pytest.approx(0.2, rel=1e-9)
    assert emf_from_dbm(dbm_available(0.25)) == pytest.approx(0.25, rel=1e-9)


def test_iip3_keeps_the_worse_side_in_either_order():
    # IM3 at 1e-3 and 4e-3 of 1 V fundamentals: -60 and -48 dBc
    forward = iip3_from_tones(-30.0, (1.0, 1.0), (1e-3, 4e-3))
    backward = iip3_from_tones(-30.0, (1.0, 1.0), (4e-3, 1e-3))
    assert forward == backward
    assert forward[0] == pytest.approx(-30.0 + 47.96 / 2, abs=0.01)
    assert forward[1] == pytest.approx(-47.96, abs=0.01)


def test_first_drop_is_interpolated():
    levels = [-20.0, -19.0, -18.0, -17.0]
    gains = [15.0, 14.6, 13.6, 12.0]
    assert first_drop(levels, gains, 15.0) == pytest.approx(-18.4, abs=1e-9)
    with pytest.raises(MeasureError, match="never falls"):
        first_drop(levels, [15.0] * 4, 15.0)
    with pytest.raises(MeasureError, match="already"):
        first_drop(levels, [13.0] * 4, 15.0)


def test_missing_or_unknown_parameter_fails(osdi, tmp_path):
    params = parameters()
    del params["f02_15"]
    with pytest.raises(MeasureError, match="missing \\['f02_15'\\]"):
        model_s21(osdi, params, [0], FREQ, tmp_path)
    with pytest.raises(MeasureError, match="unknown \\['q3'\\]"):
        model_s21(osdi, parameters(q3=1.0), [0], FREQ, tmp_path)
    with pytest.raises(MeasureError, match="code 16"):
        model_s21(osdi, parameters(), [16], FREQ, tmp_path)


def test_uneven_sweep_fails(osdi, tmp_path):
    with pytest.raises(MeasureError, match="evenly spaced"):
        model_s21(osdi, parameters(), [0], np.geomspace(2e9, 3e9, 11), tmp_path)


def test_broken_source_fails_to_compile(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text((ROOT / "model" / "lna.va").read_text().replace("endmodule", ""))
    with pytest.raises(MeasureError, match="openvaf failed"):
        compile_model(broken, tmp_path)


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="openvaf is not on the PATH"):
        compile_model(ROOT / "model" / "lna.va", tmp_path)
