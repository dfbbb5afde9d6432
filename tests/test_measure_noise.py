"""Tests of the noise figure."""

import math
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

from measure import MeasureError  # noqa: E402
from measure.noise import (BOLTZMANN, noise_figure, read_noise_ports,  # noqa: E402
                           read_noise_wrdata, source_dtemp_c, source_temp_k)
from measure.spicedata import read_wrdata  # noqa: E402
from test_measure_ngspice import CASES, run_deck  # noqa: E402

T0 = 290.0
LOSS = 10 ** 0.6           # 6 dB power loss of the matched attenuator
TOL_DB = 0.05
PARAM_LINE = ".param tcirc=16.85"
LOAD_LINE = "rl2 p2 0 50 noisy=0"


def expected_f(temp_c, load_noisy):
    """Matched attenuator of power loss L at T between a 290 K source and a load at T.
    Output noise (V^2/Hz across the load, k = Boltzmann, R = 50):
      source        4 k T0 R / (4 L)           = k T0 R / L
      attenuator    k T R (1 - 1/L)            (Thevenin 50 ohm at T, times (1/2)^2)
      load          k T R                      (only when the load is noisy)
    F = total / source = 1 + (L - 1) T / T0  [+ L T / T0 for a noisy load]."""
    t = temp_c + 273.15
    f = 1 + (LOSS - 1) * t / T0
    return f + LOSS * t / T0 if load_noisy else f


def attenuator_nf(tmp_path, temp_c, load_noisy=False):
    replace = {PARAM_LINE: f".param tcirc={temp_c}"}
    if load_noisy:
        replace[LOAD_LINE] = "rl2 p2 0 50"
    run_deck("attenuator_noise.cir", tmp_path, replace)
    freq, inoise, onoise = read_noise_wrdata(tmp_path / "attenuator_noise.dat")
    ac = read_wrdata(tmp_path / "attenuator_ac.dat", ["v(p2)"], complex_names={"v(p2)"})
    ports = read_noise_ports(tmp_path / "attenuator_noise.cir")
    return noise_figure(freq, inoise, onoise, rs_ohm=ports.resistance,
                        source_temp_k=source_temp_k(temp_c, source_dtemp_c(temp_c)),
                        in_port=ports.in_port, out_port=ports.out_port,
                        expected_in="p1", expected_out="p2",
                        forward_gain=ac["v(p2)"], gain_freq=ac.scale)


def test_attenuator_at_290k_has_nf_equal_to_its_loss(tmp_path):
    result = attenuator_nf(tmp_path, 16.85)
    assert 10 * math.log10(expected_f(16.85, False)) == pytest.approx(6.0, abs=1e-9)
    np.testing.assert_allclose(result.nf_db, 6.0, atol=TOL_DB)
    assert result.nf_db_at(2.44e9) == pytest.approx(6.0, abs=TOL_DB)
    # matched: EMF to output = S21 / 2 = 1 / (2 * 10^(6/20))
    np.testing.assert_allclose(result.emf_gain, 0.5 / 10 ** 0.3, rtol=1e-4)


def test_attenuator_at_85c(tmp_path):
    want = 10 * math.log10(expected_f(85, False))
    assert want == pytest.approx(6.704, abs=1e-3)
    assert attenuator_nf(tmp_path, 85).nf_db_at(2.44e9) == pytest.approx(want, abs=TOL_DB)


@pytest.mark.parametrize("temp_c", [16.85, 85])
def test_a_noisy_load_counts_and_the_test_tells_a_factor_of_two(tmp_path, temp_c):
    noisy = attenuator_nf(tmp_path, temp_c, load_noisy=True).nf_db_at(2.44e9)
    want_noisy = 10 * math.log10(expected_f(temp_c, True))
    want_quiet = 10 * math.log10(expected_f(temp_c, False))
    assert noisy == pytest.approx(want_noisy, abs=TOL_DB)
    # at 290 K the noisy load doubles F exactly (F = 2 L): the tolerance tells them apart
    assert abs(want_noisy - want_quiet) > 2.5
    if temp_c == 16.85:
        assert want_noisy - want_quiet == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_source_dtemp_for_290k():
    assert source_dtemp_c(85) == pytest.approx(-68.15)
    assert source_dtemp_c(-40) == pytest.approx(56.85)
    assert source_temp_k(-40, source_dtemp_c(-40)) == pytest.approx(290.0)


def test_deck_ports_and_source_resistor():
    ports = read_noise_ports(CASES / "attenuator_noise.cir")
    assert (ports.in_port, ports.out_port, ports.source, ports.resistor) == ("p1", "p2", "vp1", "rs1")
    assert ports.resistance == 50.0
    assert ports.dtemp_c is None  # an expression, {16.85-tcirc}: the caller gives it
    assert read_noise_ports(CASES / "amplifier_noise.cir").dtemp_c == -10.15


def test_source_resistor_with_temp_param_is_refused_and_why(tmp_path):
    with pytest.raises(MeasureError, match="rs1 sets temp=.*dtemp"):
        read_noise_ports(CASES / "noisesource_temp_param.cir")
    # the hazard itself: ngspice-45 puts this resistor's noise at 317 K, not 290 K
    run_deck("noisesource_temp_param.cir", tmp_path)
    _, _, onoise = read_noise_wrdata(tmp_path / "noisesource_noise.dat")
    assert onoise[0] ** 2 / (4 * BOLTZMANN * 50) == pytest.approx(317.0, abs=0.1)


def test_swapped_deck_is_refused(tmp_path):
    run_deck("attenuator_noise_swapped.cir", tmp_path)
    freq, inoise, onoise = read_noise_wrdata(tmp_path / "attenuator_noise.dat")
    ports = read_noise_ports(tmp_path / "attenuator_noise_swapped.cir")
    assert (ports.in_port, ports.out_port) == ("p2", "p1")
    with pytest.raises(MeasureError, match="swapped"):
        noise_figure(freq, inoise, onoise, rs_ohm=50, source_temp_k=290.0,
                     in_port=ports.in_port, out_port=ports.out_port,
                     expected_in="p1", expected_out="p2")


def test_unknown_port_is_refused():
    with pytest.raises(MeasureError, match="not the expected"):
        noise_figure([1e9], [1e-9], [1e-9], rs_ohm=50, source_temp_k=290,
                     in_port="p1", out_port="p3", expected_in="p1", expected_out="p2")


def amplifier_forward_gain(tmp_path):
    run_deck("amplifier_noise.cir", tmp_path)
    ac = read_wrdata(tmp_path / "amplifier_ac.dat", ["v(p2)"], complex_names={"v(p2)"})
    return ac.scale, ac["v(p2)"]


def test_amplifier_noise_taken_forward_passes_the_gain_check(tmp_path):
    gain_freq, gain = amplifier_forward_gain(tmp_path)
    freq, inoise, onoise = read_noise_wrdata(tmp_path / "amplifier_noise.dat")
    result = noise_figure(freq, inoise, onoise, rs_ohm=50, source_temp_k=290.0,
                          in_port="p1", out_port="p2", expected_in="p1", expected_out="p2",
                          forward_gain=gain, gain_freq=gain_freq)
    np.testing.assert_allclose(result.emf_gain, np.abs(gain), rtol=1e-4)
    assert np.all(result.nf_db > 0)


def test_amplifier_noise_taken_from_its_output_is_refused_by_the_gain_check(tmp_path):
    gain_freq, gain = amplifier_forward_gain(tmp_path)
    run_deck("amplifier_noise_reverse.cir", tmp_path)
    freq, inoise, onoise = read_noise_wrdata(tmp_path / "amplifier_noise_reverse.dat")
    # a deck that declares its ports wrongly: the names pass, the gain does not
    with pytest.raises(MeasureError, match="not taken over the forward port pair"):
        noise_figure(freq, inoise, onoise, rs_ohm=50, source_temp_k=290.0,
                     in_port="p1", out_port="p2", expected_in="p1", expected_out="p2",
                     forward_gain=gain, gain_freq=gain_freq)


GOOD = dict(rs_ohm=50.0, source_temp_k=290.0, in_port="p1", out_port="p2",
            expected_in="p1", expected_out="p2")
FREQ = [2.40e9, 2.44e9, 2.48e9]
INOISE = [1.8e-9, 1.8e-9, 1.8e-9]
ONOISE = [4.5e-10, 4.5e-10, 4.5e-10]


def test_reference_result_by_hand():
    result = noise_figure(FREQ, INOISE, ONOISE, **GOOD)
    f = 1.8e-9 ** 2 / (4 * 1.380649e-23 * 290 * 50)
    assert result.nf_db_at(2.44e9) == pytest.approx(10 * math.log10(f), abs=1e-9)


@pytest.mark.parametrize("change,message", [
    (dict(inoise=[1.8e-9, -1e-9, 1.8e-9]), "inoise: non-positive"),
    (dict(inoise=[1.8e-9, 0.0, 1.8e-9]), "inoise: non-positive"),
    (dict(inoise=[1.8e-9, float("nan"), 1.8e-9]), "inoise: non-finite"),
    (dict(onoise=[4.5e-10, 0.0, 4.5e-10]), "onoise: non-positive"),
    (dict(rs_ohm=0.0), "Rs must be positive"),
    (dict(rs_ohm=-50.0), "Rs must be positive"),
    (dict(source_temp_k=300.15), "source temperature 300.150 K"),
    (dict(source_temp_k=290.2), "source temperature 290.200 K"),
    (dict(source_temp_k=float("nan")), "source temperature: not finite"),
    (dict(inoise=[1.8e-9, 1.8e-9]), "lengths differ"),
    (dict(forward_gain=[0.25, 0.25, 0.25], gain_freq=[2.40e9, 2.44e9, 2.50e9]),
     "frequency grids differ"),
    (dict(forward_gain=[0.25, 0.25], gain_freq=[2.40e9, 2.44e9]), "frequency grids differ"),
    (dict(forward_gain=[0.25, 0.25, 0.25]), "needs both"),
    (dict(forward_gain=[0.25, 0.25, 0.26], gain_freq=FREQ), r"by -3.85% at 2.48e\+09 Hz"),
])
def test_refusals(change, message):
    args = dict(freq=FREQ, inoise=INOISE, onoise=ONOISE, **GOOD)
    args.update(change)
    with pytest.raises(MeasureError, match=message):
        noise_figure(**args)


def test_source_temperature_within_a_tenth_of_a_kelvin_is_accepted():
    noise_figure(FREQ, INOISE, ONOISE, **dict(GOOD, source_temp_k=290.09))


def test_gain_within_two_percent_is_accepted():
    noise_figure(FREQ, INOISE, ONOISE, forward_gain=[0.25 * 1.019] * 3, gain_freq=FREQ, **GOOD)


@pytest.mark.parametrize("file,message", [
    ("no_such_noise.dat", "no such file"),
    ("garbled_noise_token.dat", "garbled_noise_token.dat:3: non-numeric"),
])
def test_missing_and_garbled_noise_files(file, message):
    with pytest.raises(MeasureError, match=message):
        read_noise_wrdata(CASES / file)
