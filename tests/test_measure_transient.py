"""Tests of the transient measurements and the startup and power post-scripts."""

import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT)]

from measure import MeasureError  # noqa: E402
from measure import transient  # noqa: E402

F = 2.44e9
VDD = 1.8


def uneven_grid(t_stop, step, seed=3):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.3, 1.0, int(4 * t_stop / step)))))
    return np.append(t[t < t_stop], t_stop)


def load_post(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def printed(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def write_wrdata(path, t, columns):
    names = " ".join(f"{name:>18}" for name in columns)
    table = np.column_stack([t] + list(columns.values()))
    np.savetxt(path, table, fmt="%.10e", header=f"{'time':>18} {names}", comments="")


# averages and power

def test_average_of_a_ramp_on_uneven_steps():
    t = uneven_grid(1e-6, 1e-9)
    assert transient.average(t, 2 * t / 1e-6, 0.0) == pytest.approx(1.0, rel=1e-12)
    assert transient.average(t, 2 * t / 1e-6, 0.25e-6, 0.75e-6) == pytest.approx(1.0, rel=1e-12)
    assert transient.average(t, 2 * t / 1e-6, 0.5e-6) == pytest.approx(1.5, rel=1e-12)


def test_power_of_a_resistor_and_its_sign():
    # 1.8 V with 0.1 V of ripple on 720 ohm: (1.8^2 + 0.1^2 / 2) / 720
    t = np.linspace(0, 100 / F, 20001)
    v = VDD + 0.1 * np.sin(2 * np.pi * F * t)
    source_current = -v / 720.0
    expected = (VDD ** 2 + 0.1 ** 2 / 2) / 720.0
    assert transient.supply_power(t, v, source_current, 0.0) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(MeasureError, match="absorbs .* sign swapped"):
        transient.supply_power(t, v, -source_current, 0.0)


def test_drift_has_the_sign_of_the_change():
    t = uneven_grid(1e-6, 1e-9)
    rising = 1.0 + 0.1 * t / 1e-6
    assert transient.drift(t, rising, 0.0) == pytest.approx(0.05 / 1.05, rel=1e-9)
    falling = 1.1 - 0.1 * t / 1e-6
    assert transient.drift(t, falling, 0.0) == pytest.approx(-0.05 / 1.05, rel=1e-9)
    assert transient.drift(t, np.full_like(t, 2.0), 0.0) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError, match="averages to zero"):
        transient.drift(t, np.zeros_like(t), 0.0)


# crossings

def test_rising_and_falling_crossings():
    t = np.linspace(0, 10e-9, 1001)
    triangle = np.interp(t, [0, 2e-9, 4e-9, 6e-9, 8e-9, 10e-9], [0, 1, 0, 1, 0, 0])
    assert transient.crossing(t, triangle, 0.25, rising=True) == pytest.approx(0.5e-9)
    assert transient.crossing(t, triangle, 0.25, rising=False) == pytest.approx(3.5e-9)
    assert transient.crossing(t, triangle, 0.25, rising=True, t_from=1e-9) == pytest.approx(4.5e-9)
    assert transient.crossing(t, triangle, 0.75, rising=False, t_from=4e-9) == pytest.approx(6.5e-9)
    with pytest.raises(MeasureError, match="no rising crossing of 1.5"):
        transient.crossing(t, triangle, 1.5, rising=True)


def test_held_below_from_the_last_fall():
    t = np.linspace(0, 10e-9, 1001)
    ready_n = np.interp(t, [0, 1e-9, 2e-9, 3e-9, 5e-9, 6e-9], [0, VDD, VDD, 0.2, 0.2, 0.0])
    # rises with the supply, falls through half of it at 2.5625 ns and stays low
    assert transient.held_below_from(t, ready_n, VDD / 2) == pytest.approx(2.5625e-9, rel=1e-6)
    assert transient.held_below_from(t, 0.1 * ready_n, VDD / 2) == 0.0
    with pytest.raises(MeasureError, match="ends at 1.8, not below 0.9"):
        transient.held_below_from(t, VDD - ready_n, VDD / 2)


def test_value_at_interpolates():
    t = np.array([0.0, 1e-9, 3e-9])
    assert transient.value_at(t, [0.0, 2.0, 6.0], 2e-9) == pytest.approx(4.0)
    with pytest.raises(MeasureError, match="time wanted 4e-09 s outside the record"):
        transient.value_at(t, [0.0, 2.0, 6.0], 4e-9)


# settling

def first_order(t, t0, final, tau):
    return np.where(t > t0, final * (1 - np.exp(-(t - t0) / tau)), 0.0)


@pytest.mark.parametrize("final", [2e-3, -2e-3])
def test_settling_of_a_first_order_step(final):
    t = uneven_grid(1e-6, 0.2e-9)
    x = first_order(t, 100e-9, final, 40e-9)
    assert transient.settle_time(t, x, 100e-9, final, 0.05) == pytest.approx(
        40e-9 * math.log(20), rel=1e-3)
    assert transient.settle_time(t, x, 100e-9, final, 0.01) == pytest.approx(
        40e-9 * math.log(100), rel=1e-3)
    # counted from a later reference, and zero once inside the band
    assert transient.settle_time(t, x, 150e-9, final, 0.05) == pytest.approx(
        40e-9 * math.log(20) - 50e-9, rel=1e-3)
    assert transient.settle_time(t, x, 300e-9, final, 0.05) == 0.0


def test_settling_takes_the_last_entry_after_ringing():
    t = np.linspace(0, 1e-6, 200001)
    tau, period = 50e-9, 40e-9
    x = 1.0 - np.exp(-t / tau) * np.cos(2 * np.pi * t / period)
    settled = transient.settle_time(t, x, 0.0, 1.0, 0.05)
    assert 140e-9 < settled < tau * math.log(20)
    late = t > settled + 1e-12
    assert np.all(np.abs(x[late] - 1.0) <= 0.05)
    assert abs(np.interp(settled, t, x) - 1.0) == pytest.approx(0.05, rel=1e-3)


def test_settling_refuses_a_signal_that_never_arrives():
    t = uneven_grid(1e-6, 1e-9)
    x = first_order(t, 100e-9, 2e-3, 40e-9)
    with pytest.raises(MeasureError, match="outside -0.002"):
        transient.settle_time(t, x, 100e-9, -2e-3, 0.05)
    with pytest.raises(MeasureError, match="must be nonzero"):
        transient.settle_time(t, x, 100e-9, 0.0, 0.05)
    with pytest.raises(MeasureError, match="between 0 and 1"):
        transient.settle_time(t, x, 100e-9, 2e-3, 5.0)


# ripple

def test_peak_to_peak_of_a_tone_sampled_at_20_ps():
    t = np.arange(0, 200e-9, 20e-12)
    for amplitude in (1e-3, 2e-3):
        x = 0.3 + amplitude * np.sin(2 * np.pi * F * t + 0.4)
        assert transient.peak_to_peak(t, x, 100e-9, max_step=20e-12) == pytest.approx(
            2 * amplitude, rel=0.02)
    assert transient.dbv(transient.peak_to_peak(t, x, 100e-9)) == pytest.approx(
        20 * math.log10(4e-3), abs=0.2)


def test_peak_to_peak_looks_only_inside_the_window():
    t = np.linspace(0, 2e-6, 2001)
    x = np.where(t < 1e-6, 5.0, 1.0)
    assert transient.peak_to_peak(t, x, 1.5e-6) == 0.0
    assert transient.peak_to_peak(t, x, 0.5e-6) == pytest.approx(4.0)


def test_coarse_steps_are_refused_in_the_window_only():
    t = np.concatenate((np.arange(0, 1e-6, 100e-12), np.arange(1e-6, 1.2e-6 + 1e-15, 20e-12)))
    x = np.zeros_like(t)
    assert transient.peak_to_peak(t, x, 1e-6, max_step=20e-12) == 0.0
    with pytest.raises(MeasureError, match="time step up to 1e-10 s"):
        transient.peak_to_peak(t, x, 0.9e-6, max_step=20e-12)


def test_dbv():
    assert transient.dbv(1.0) == 0.0
    assert transient.dbv(0.01) == pytest.approx(-40.0)
    assert transient.dbv(2.0) == pytest.approx(6.0206, abs=1e-4)
    assert transient.dbv(0.0) == -300.0
    assert transient.dbv(1e-14) == pytest.approx(-280.0)
    with pytest.raises(MeasureError, match="negative"):
        transient.dbv(-1e-3)


# worst case

def test_worst_case_in_both_orders():
    assert transient.worst_case({"enable": 214.0, "ramp": 12.0}, "max") == ("enable", 214.0)
    assert transient.worst_case({"ramp": 12.0, "enable": 214.0}, "max") == ("enable", 214.0)
    assert transient.worst_case({"enable": 2.1, "ramp": 1.9}, "min") == ("ramp", 1.9)
    assert transient.worst_case({"ramp": 1.9, "enable": 2.1}, "min") == ("ramp", 1.9)
    assert transient.worst_case({"enable": -60.0, "ramp": -45.0}, "max") == ("ramp", -45.0)


@pytest.mark.parametrize("figures,worst,message", [
    ({}, "max", "no cases"),
    ({"enable": 1.0}, "largest", "worst must be 'max' or 'min'"),
    ({"enable": float("nan"), "ramp": 1.0}, "max", "case enable: not finite"),
    ({"enable": "garbled", "ramp": 1.0}, "min", "case enable: not a number"),
])
def test_worst_case_refusals(figures, worst, message):
    with pytest.raises(MeasureError, match=message):
        transient.worst_case(figures, worst)


# bad records

@pytest.mark.parametrize("t,x,message", [
    ([], [], "time: 0 values"),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0], "lengths differ: time has 3 values, .*signal 2"),
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 1.0], "signal: non-finite"),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0], "time: not strictly increasing"),
    ([0.0, 1e-9, 2e-9], ["0", "x", "1"], "signal: not an array of real numbers"),
])
def test_bad_records_are_refused(t, x, message):
    for measure in (lambda: transient.average(t, x, 0.0),
                    lambda: transient.peak_to_peak(t, x, 0.0),
                    lambda: transient.settle_time(t, x, 0.0, 1.0, 0.05),
                    lambda: transient.crossing(t, x, 0.5, rising=True)):
        with pytest.raises(MeasureError, match=message):
            measure()


def test_windows_outside_the_record_are_refused():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="window start 2e-06 s outside the record"):
        transient.average(t, t, 2e-6)
    with pytest.raises(MeasureError, match="empty"):
        transient.average(t, t, 0.5e-6, 0.4e-6)
    with pytest.raises(MeasureError, match="reference time -1e-07 s outside"):
        transient.settle_time(t, t + 1.0, -1e-7, 2.0, 0.05)


# startup post-script on a synthetic run

STARTUP_NAMES = ["stack_enable", "stack_ramp", "v(en_enable)", "v(vdd_pkg_ramp)",
                 "v(rfout_enable,vss_enable)", "v(rfout_ramp,vss_ramp)", "v(ready_n_enable)", "v(ready_n_ramp)"]


def startup_run(folder, tau_enable, tau_ramp, stack_enable, stack_ramp, ripple_enable,
                ripple_ramp):
    """EN at 100 ns, supply ramp to 1 us, first-order stack currents and ready_n
    falling 20 ns after EN and at 0.7 us."""
    t = np.arange(0, 1.6e-6 + 1e-15, 20e-12)
    edge = 100.1e-9
    ramp = np.clip(t / 1e-6, 0, 1) * VDD
    columns = {
        "stack_enable": first_order(t, edge, stack_enable, tau_enable),
        "stack_ramp": first_order(t, 1e-6, stack_ramp, tau_ramp),
        "v(en_enable)": np.interp(t, [0, 100e-9, 100.2e-9, 2e-6], [0, 0, VDD, VDD]),
        "v(vdd_pkg_ramp)": ramp,
        "v(rfout_enable,vss_enable)": ripple_enable * np.sin(2 * np.pi * F * t),
        "v(rfout_ramp,vss_ramp)": ripple_ramp * np.sin(2 * np.pi * F * t),
        "v(ready_n_enable)": np.interp(t, [0, 120e-9, 121e-9, 2e-6], [VDD, VDD, 0, 0]),
        "v(ready_n_ramp)": np.where(t < 0.7e-6, ramp, 0.0),
    }
    write_wrdata(folder / "startup.dat", t, columns)


def run_post(name, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    load_post(name).main()
    return printed(capsys.readouterr().out)


def test_startup_post_enable_case_worse(tmp_path, monkeypatch, capsys):
    startup_run(tmp_path, 40e-9, 20e-9, 1.5e-3, 2.5e-3, 2e-3, 1e-3)
    values = run_post("startup_post", tmp_path, monkeypatch, capsys)
    assert values["settle_enable_ns"] == pytest.approx(40 * math.log(20), rel=2e-3)
    # the ramp end is taken at 99.9% of the supply, 1 ns before its corner
    assert values["settle_ramp_ns"] == pytest.approx(1 + 20 * math.log(20), rel=2e-3)
    assert values["settle_ns"] == values["settle_enable_ns"]
    assert values["stack_ma"] == pytest.approx(1.5, rel=1e-6)
    assert values["quiet_dbv"] == pytest.approx(20 * math.log10(4e-3), abs=0.2)
    assert values["ready_enable_ns"] == pytest.approx(20.4, abs=0.01)
    assert values["ready_enable_stack_pct"] == pytest.approx(
        100 * (1 - math.exp(-20.4 / 40)), rel=1e-3)
    assert values["ready_ramp_ns"] == pytest.approx(700, abs=0.03)
    assert values["ready_ramp_supply_v"] == pytest.approx(0.7 * VDD, rel=1e-3)
    assert values["ready_ramp_stack_pct"] == 0.0


def test_startup_post_ramp_case_worse(tmp_path, monkeypatch, capsys):
    startup_run(tmp_path, 20e-9, 40e-9, 2.5e-3, 1.5e-3, 1e-3, 2e-3)
    values = run_post("startup_post", tmp_path, monkeypatch, capsys)
    assert values["settle_ns"] == values["settle_ramp_ns"]
    assert values["settle_ns"] == pytest.approx(1 + 40 * math.log(20), rel=2e-3)
    assert values["stack_ma"] == values["stack_ramp_ma"] == pytest.approx(1.5, rel=1e-4)
    assert values["quiet_dbv"] == values["quiet_ramp_dbv"]
    assert values["quiet_dbv"] == pytest.approx(20 * math.log10(4e-3), abs=0.2)


def test_startup_post_missing_and_garbled_runs(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError, match="startup.dat: no such file"):
        run_post("startup_post", tmp_path, monkeypatch, capsys)
    startup_run(tmp_path, 20e-9, 60e-9, 2.5e-3, 1.5e-3, 1e-3, 2e-3)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="startup.dat:5001: 8 columns, expected 9"):
        run_post("startup_post", tmp_path, monkeypatch, capsys)


def test_startup_post_refuses_a_coarse_quiet_window(tmp_path, monkeypatch, capsys):
    startup_run(tmp_path, 20e-9, 60e-9, 2.5e-3, 1.5e-3, 1e-3, 2e-3)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-5000] + lines[-5000::3]) + "\n")
    with pytest.raises(MeasureError, match="rfout_enable: time step up to 6e-11 s"):
        run_post("startup_post", tmp_path, monkeypatch, capsys)


# power post-script on a synthetic run

def power_run(folder, current, slope=0.0):
    t = np.arange(0, 1e-6 + 1e-15, 100e-12)
    source_current = -current * (1 + slope * t / 1e-6)
    write_wrdata(folder / "power.dat", t, {"v(vdd_pkg)": np.full_like(t, VDD),
                                          "supply_current": source_current})


def test_power_post_known_power(tmp_path, monkeypatch, capsys):
    for current in (2.5e-3, 5e-3):
        power_run(tmp_path, current)
        values = run_post("power_post", tmp_path, monkeypatch, capsys)
        assert values["rx_mw"] == pytest.approx(VDD * current * 1e3, rel=1e-9)
        assert values["rx_ma"] == pytest.approx(current * 1e3, rel=1e-9)


def test_power_post_refusals(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError, match="power.dat: no such file"):
        run_post("power_post", tmp_path, monkeypatch, capsys)
    power_run(tmp_path, -2.5e-3)
    with pytest.raises(MeasureError, match="sign swapped"):
        run_post("power_post", tmp_path, monkeypatch, capsys)
    power_run(tmp_path, 2.5e-3, slope=0.1)
    with pytest.raises(MeasureError, match="drifts by 1.85%"):
        run_post("power_post", tmp_path, monkeypatch, capsys)
    (tmp_path / "power.dat").write_text("time v(vdd_pkg) supply_current\n0 1.8 nan\n")
    with pytest.raises(MeasureError, match="power.dat:2: non-finite value 'nan'"):
        run_post("power_post", tmp_path, monkeypatch, capsys)
