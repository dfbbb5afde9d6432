"""Tests of the S-parameter figures."""

import math
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

from measure import MeasureError  # noqa: E402
from measure.sparam import (SParams, delta, delta_max, k_min, rollett_k,  # noqa: E402
                            s11_db_worst, s21_db_at, sparams_from_port_voltages)
from measure.spicedata import read_wrdata  # noqa: E402
from test_measure_ngspice import run_deck  # noqa: E402

BAND = (2.40e9, 2.48e9)


def flat(freq, s11, s21, s12, s22):
    n = len(freq)
    return SParams(freq=freq, s11=[s11] * n, s21=[s21] * n, s12=[s12] * n, s22=[s22] * n)


def port_voltages(s11, s21, s12, s22):
    """Port voltages of the two 1 V EMF runs that give these S-parameters."""
    return [(1 + s11) / 2], [s21 / 2], [s12 / 2], [(1 + s22) / 2]


def test_lpad_from_two_ngspice_runs(tmp_path):
    run_deck("attenuator_lpad_sparam.cir", tmp_path)
    names, cplx = ["v(p1)", "v(p2)"], {"v(p1)", "v(p2)"}
    fwd = read_wrdata(tmp_path / "lpad_fwd.dat", names, complex_names=cplx)
    rev = read_wrdata(tmp_path / "lpad_rev.dat", names, complex_names=cplx)
    sp = sparams_from_port_voltages(fwd.scale, fwd["v(p1)"], fwd["v(p2)"],
                                    rev["v(p1)"], rev["v(p2)"])
    # by hand in the deck's comment: S11 = 0.25, S21 = S12 = 0.5, S22 = 0
    np.testing.assert_allclose(sp.s11, 0.25, atol=1e-7)
    np.testing.assert_allclose(sp.s21, 0.5, atol=1e-7)
    np.testing.assert_allclose(sp.s12, 0.5, atol=1e-7)
    np.testing.assert_allclose(sp.s22, 0.0, atol=1e-7)
    assert s21_db_at(sp, 2.44e9) == pytest.approx(20 * math.log10(0.5), abs=1e-5)
    assert s11_db_worst(sp, *BAND) == pytest.approx(20 * math.log10(0.25), abs=1e-5)
    assert k_min(sp, *BAND) == pytest.approx(2.0, abs=1e-6)
    assert delta_max(sp, *BAND) == pytest.approx(0.25, abs=1e-7)


def test_ideal_6db_attenuator_by_hand():
    # S11 = S22 = 0, S21 = S12 = 0.5: delta = -0.25, K = (1 + 0.0625) / (2 * 0.25) = 2.125
    sp = flat([2.44e9], 0, 0.5, 0.5, 0)
    assert delta(sp)[0] == pytest.approx(-0.25)
    assert rollett_k(sp)[0] == pytest.approx(2.125)


def test_amplifier_forward_and_reverse_are_not_swapped():
    # S11 = 0.2, S21 = 5, S12 = 0.01, S22 = 0.3: delta = 0.06 - 0.05 = 0.01,
    # K = (1 - 0.04 - 0.09 + 0.0001) / (2 * 0.05) = 8.701
    freq = [2.44e9]
    sp = sparams_from_port_voltages(freq, *port_voltages(0.2, 5.0, 0.01, 0.3))
    assert s21_db_at(sp, 2.44e9) == pytest.approx(20 * math.log10(5.0), abs=1e-9)
    assert s11_db_worst(sp, 2.44e9, 2.44e9) == pytest.approx(20 * math.log10(0.2), abs=1e-9)
    assert rollett_k(sp)[0] == pytest.approx(8.701, abs=1e-9)
    assert delta_max(sp, 2.44e9, 2.44e9) == pytest.approx(0.01, abs=1e-12)
    # the runs given the other way round read the reverse gain
    v1f, v2f, v1r, v2r = port_voltages(0.2, 5.0, 0.01, 0.3)
    swapped = sparams_from_port_voltages(freq, v2r, v1r, v2f, v1f)
    assert s21_db_at(swapped, 2.44e9) == pytest.approx(-40.0, abs=1e-9)
    assert s11_db_worst(swapped, 2.44e9, 2.44e9) == pytest.approx(20 * math.log10(0.3), abs=1e-9)


def test_unilateral_k_is_plus_infinity():
    sp = flat([1e9, 2e9], 0.3, 4.0, 0.0, 0.5)
    assert np.all(np.isposinf(rollett_k(sp)))
    assert k_min(sp, 1e9, 2e9) == math.inf
    assert delta_max(sp, 1e9, 2e9) == pytest.approx(0.15)


def test_unilateral_with_reflection_gain_is_minus_infinity():
    sp = flat([1e9], 1.2, 4.0, 0.0, 0.5)
    assert np.isneginf(rollett_k(sp)[0])


def test_band_worst_ignores_points_outside_and_takes_the_worst_inside():
    freq = [2.30e9, 2.40e9, 2.44e9, 2.48e9, 2.60e9]
    s11 = [0.9, 0.3, 0.1, 0.35, 0.9]
    s12 = [0.2, 0.01, 0.02, 0.01, 0.2]
    sp = SParams(freq=freq, s11=s11, s21=[5] * 5, s12=s12, s22=[0.2] * 5)
    assert s11_db_worst(sp, *BAND) == pytest.approx(20 * math.log10(0.35))
    k = rollett_k(sp)
    assert k_min(sp, *BAND) == pytest.approx(min(k[1:4]))
    assert k_min(sp, *BAND) != pytest.approx(min(k))
    with pytest.raises(MeasureError, match="does not cover the band"):
        s11_db_worst(sp, 2.2e9, 2.48e9)
    with pytest.raises(MeasureError, match="not on the frequency grid"):
        s21_db_at(sp, 2.45e9)


@pytest.mark.parametrize("change,message", [
    (dict(s21=[5.0, float("nan")]), "s21: non-finite"),
    (dict(s21=[5.0]), "s21: 1 values for 2 frequencies"),
    (dict(s11=["0.1", "abc"]), "s11: not an array of complex"),
    (dict(freq=[2e9, 1e9]), "frequency: not strictly increasing"),
    (dict(freq=[1e9, float("inf")]), "frequency: non-finite"),
])
def test_garbled_s_parameters_fail(change, message):
    args = dict(freq=[1e9, 2e9], s11=[0.1, 0.1], s21=[5.0, 5.0], s12=[0.01, 0.01],
                s22=[0.2, 0.2])
    args.update(change)
    with pytest.raises(MeasureError, match=message):
        SParams(**args)


def test_port_voltage_helper_refuses_garbled_input():
    with pytest.raises(MeasureError, match="v2_rev: non-finite"):
        sparams_from_port_voltages([1e9], [0.5], [1.0], [0.1], [np.nan])
