"""Tests of the threshold-budget measurements."""

import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent)]

from measure import MeasureError  # noqa: E402
from measure import threshold, transient  # noqa: E402


# edges and decisions

def test_rising_edges_interpolates_each_crossing():
    t = np.linspace(0, 100e-9, 1001)
    x = np.where((t % 40e-9) < 20e-9, 0.0, 1.8)
    x = np.convolve(x, np.ones(5) / 5, mode="same")
    edges = transient.rising_edges(t, x, 0.9)
    print("edges", edges)
    assert len(edges) == 2
    assert edges[0] == pytest.approx(20e-9, abs=0.2e-9)
    assert edges[1] == pytest.approx(60e-9, abs=0.2e-9)


def test_rising_edges_ignores_falling_edges():
    t = np.linspace(0, 1, 11)
    x = np.array([1.0, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0])
    assert transient.rising_edges(t, x, 0.5) == []


def test_decision_time_waits_for_half_swing_after_the_strobe():
    t = np.linspace(0, 10e-9, 1001)
    outp = np.clip((t - 3e-9) * 1e9, 0, 1.8)
    outn = np.zeros_like(t)
    early = threshold.decision_time(t, outp, outn, 0.0, 1.8)
    assert early == pytest.approx(3.9e-9, abs=0.02e-9)
    # a split that has already happened before `after` is not taken twice
    assert threshold.decision_time(t, outn, outp, 5e-9, 1.8) == pytest.approx(5e-9, abs=0.02e-9)


def test_decision_time_refuses_a_comparator_that_never_decides():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        threshold.decision_time(t, np.zeros_like(t), np.zeros_like(t), 0.0, 1.8)


# slope and peak-code offset

def test_slope_of_an_ideal_peak_detector():
    amplitude = 0.3
    low = amplitude * 10 ** (-1 / 20)
    slope = threshold.slope_mv_per_db(amplitude, low, 1.0)
    print("slope", slope)
    assert slope == pytest.approx(1e3 * (0.3 - low), rel=1e-9)
    assert slope == pytest.approx(32.6, abs=0.1)


def test_slope_refuses_a_swapped_pair_and_a_bad_step():
    with pytest.raises(MeasureError):
        threshold.slope_mv_per_db(0.20, 0.23, 1.0)
    with pytest.raises(MeasureError):
        threshold.slope_mv_per_db(0.23, 0.20, 0.0)
    with pytest.raises(MeasureError):
        threshold.slope_mv_per_db(float("nan"), 0.20, 1.0)


def test_peak_code_offset_in_both_orders():
    s21 = [14.0, 15.0, 15.6, 15.2, 14.1]
    detector = [0.10, 0.12, 0.13, 0.135, 0.11]
    assert threshold.peak_code_offset_db(detector, s21) == pytest.approx(0.4)
    assert threshold.peak_code_offset_db(detector[::-1], s21[::-1]) == pytest.approx(0.4)
    assert threshold.peak_code_offset_db([0.1, 0.2, 0.3], [1.0, 2.0, 3.0]) == 0.0


def test_peak_code_offset_refuses_garbled_input():
    with pytest.raises(MeasureError):
        threshold.peak_code_offset_db([0.1, 0.2], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        threshold.peak_code_offset_db([0.1, "x"], [1.0, 2.0])
    with pytest.raises(MeasureError):
        threshold.peak_code_offset_db([], [])


# offset sigma and the budget

def test_offset_sigma_of_a_known_set():
    trips = [10.0 + d for d in (-2, -1, -1, 0, 0, 1, 1, 2)]
    sigma = threshold.offset_sigma_mv(trips)
    assert sigma == pytest.approx(np.sqrt(12 / 7))
    assert threshold.offset_sigma_mv([2 * v for v in trips]) == pytest.approx(2 * sigma)


def test_offset_sigma_needs_enough_samples():
    with pytest.raises(MeasureError):
        threshold.offset_sigma_mv([1.0, 2.0, 3.0])


def test_error_sum_takes_magnitudes():
    assert threshold.error_sum_mv({"a": 1.0, "b": -2.0, "c": 0.5}) == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        threshold.error_sum_mv({})
    with pytest.raises(MeasureError):
        threshold.error_sum_mv({"a": None})


def test_budget_known_answer():
    margin, bound = threshold.budget(10.0, 1.5, 3.0, 25.0, 0.1)
    print("margin", margin, "bound", bound)
    assert margin == pytest.approx(10.0 - 4.5 - 3.0)
    assert bound == pytest.approx((10.0 + 4.5 + 3.0) / 25.0 + 0.1)


def test_budget_refuses_a_negative_slope_or_error():
    with pytest.raises(MeasureError):
        threshold.budget(10.0, 1.5, 3.0, -25.0, 0.1)
    with pytest.raises(MeasureError):
        threshold.budget(10.0, 1.5, -3.0, 25.0, 0.1)
    with pytest.raises(MeasureError):
        threshold.budget(10.0, float("inf"), 3.0, 25.0, 0.1)


# helpers of the threshold bench

def load_bench():
    import importlib.util
    path = HERE.parent / "benches" / "threshold.py"
    spec = importlib.util.spec_from_file_location("threshold_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def wrdata(t, **vectors):
    from measure.spicedata import WrData
    return WrData("synthetic", np.asarray(t), {f"v({k})": np.asarray(v) for k, v in vectors.items()})


def test_bench_counts_its_strobes_and_refuses_too_few():
    bench = load_bench()
    t = np.linspace(0, 200e-9, 20001)
    strobe = np.where((t > 50e-9) & ((t - 50e-9) % 60e-9 < 20e-9), 1.8, 0.0)
    data = wrdata(t, strobe=strobe)
    edges = bench.strobe_times(data, 1.8, 3)
    print("strobes", edges)
    assert edges == pytest.approx([50e-9, 110e-9, 170e-9], abs=0.02e-9)
    with pytest.raises(MeasureError):
        bench.strobe_times(data, 1.8, 4)


def test_bench_lead_is_vdet_less_the_hold():
    bench = load_bench()
    t = np.linspace(0, 10e-9, 101)
    data = {"v(vdet,vss)": np.full_like(t, 0.250), "v(xcmp.vhold,vss)": np.full_like(t, 0.238)}
    from measure.spicedata import WrData
    lead = bench.lead(WrData("synthetic", t, data), 5e-9)
    assert lead == pytest.approx(0.012)
    swapped = WrData("synthetic", t, {"v(vdet,vss)": data["v(xcmp.vhold,vss)"],
                                       "v(xcmp.vhold,vss)": data["v(vdet,vss)"]})
    assert bench.lead(swapped, 5e-9) == pytest.approx(-0.012)


# supply-step residues

def test_strobe_lead_reads_the_hold_just_before_the_strobe():
    t = np.linspace(0, 10e-9, 1001)
    vdet = np.full_like(t, 0.300)
    vhold = np.where(t < 5e-9, 0.280, 0.340)
    lead = threshold.strobe_lead(t, vdet, vhold, 5.2e-9, 0.3e-9)
    print("lead", lead)
    assert lead == pytest.approx(0.020, abs=1e-6)
    swapped = threshold.strobe_lead(t, vhold, vdet, 5.2e-9, 0.3e-9)
    assert swapped == pytest.approx(0.040, abs=1e-6)


def test_strobe_lead_refuses_a_strobe_outside_the_run_and_garbled_input():
    t = np.linspace(0, 10e-9, 11)
    level = np.zeros_like(t)
    with pytest.raises(MeasureError):
        threshold.strobe_lead(t, level, level, 12e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        threshold.strobe_lead(t, level[:-1], level, 5e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        threshold.strobe_lead(t, np.full_like(t, np.nan), level, 5e-9, 0.3e-9)


def test_worst_residue_in_both_orders():
    down_first = {("down", 2): -3.2e-3, ("up", 2): 4.1e-3}
    up_first = {("up", 2): 4.1e-3, ("down", 2): -3.2e-3}
    assert threshold.worst_residue(down_first) == (("up", 2), 4.1e-3)
    assert threshold.worst_residue(up_first) == (("up", 2), 4.1e-3)
    negative = {("up", 3): 1.0e-3, ("down", 3): -2.5e-3}
    assert threshold.worst_residue(negative) == (("down", 3), -2.5e-3)
    assert threshold.worst_residue(dict(reversed(negative.items()))) == (("down", 3), -2.5e-3)


def test_worst_residue_refuses_empty_and_garbled_input():
    with pytest.raises(MeasureError):
        threshold.worst_residue({})
    with pytest.raises(MeasureError):
        threshold.worst_residue({("up", 2): float("nan")})
    with pytest.raises(MeasureError):
        threshold.worst_residue({("up", 2): "3 mV"})


def test_worst_per_case_over_corners_in_both_orders():
    records = [("tt", 4, 2, "up", 2.0), ("ss_hot", 4, 2, "up", -3.5), ("tt", 4, 2, "down", -1.0),
               ("ff_cold", 4, 2, "down", 0.5)]
    for rows in (records, list(reversed(records))):
        table = threshold.worst_per_case(rows)
        print("worst", table)
        assert table[(4, 2.0, "up")] == ("ss_hot", -3.5)
        assert table[(4, 2.0, "down")] == ("tt", -1.0)


def test_worst_per_case_refuses_a_bad_direction_or_a_short_record():
    with pytest.raises(MeasureError):
        threshold.worst_per_case([("tt", 4, 2, "sideways", 1.0)])
    with pytest.raises(MeasureError):
        threshold.worst_per_case([("tt", 4, 2, 1.0)])
    with pytest.raises(MeasureError):
        threshold.worst_per_case([])
