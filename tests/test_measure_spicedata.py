"""Tests of the ngspice readers."""

import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

from measure import MeasureError  # noqa: E402
from measure.spicedata import read_log_series, read_log_values, read_transient, read_wrdata  # noqa: E402
from test_measure_ngspice import CASES, run_deck  # noqa: E402

NAMES = ["v(out)", "mag_out", "v(in)"]
COMPLEX = {"v(out)", "v(in)"}


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    run_deck("wrdata_rc_complex.cir", folder)
    return folder


def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)


@pytest.mark.parametrize("file,single", [("rc_plain.dat", False), ("rc_single.dat", True),
                                         ("rc_names.dat", False), ("rc_single_names.dat", True)])
def test_complex_vectors_from_a_real_ngspice_run(rc_run, file, single):
    data = read_wrdata(rc_run / file, NAMES, complex_names=COMPLEX, single_scale=single)
    np.testing.assert_allclose(data.scale, [1e9, 2e9, 3e9, 4e9])
    assert np.iscomplexobj(data["v(out)"]) and not np.iscomplexobj(data["mag_out"])
    np.testing.assert_allclose(np.abs(data["v(out)"]), data["mag_out"], rtol=1e-7)
    np.testing.assert_allclose(data["v(in)"], 1.0)
    # RC low-pass: v(out) = 1 / (1 + j w R C), R = 50, C = 1 pF
    w = 2 * np.pi * data.scale
    np.testing.assert_allclose(data["v(out)"], 1 / (1 + 1j * w * 50 * 1e-12), rtol=1e-7)
    # and the same number as ngspice's own print in the log
    printed = read_log_values(rc_run / "wrdata_rc_complex.log", ["v(out)[2]", "gain_db"])
    assert printed["v(out)[2]"] == pytest.approx(data["v(out)"][2], rel=1e-5)
    assert printed["gain_db"] == pytest.approx(20 * np.log10(abs(data["v(out)"][2])), abs=1e-4)


def test_complex_vector_read_as_real_is_refused(rc_run):
    with pytest.raises(MeasureError, match=r"rc_plain.dat:1: 8 columns, expected 6"):
        read_wrdata(rc_run / "rc_plain.dat", NAMES)


def test_wrong_single_scale_setting_is_refused(rc_run):
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(rc_run / "rc_single.dat", NAMES, complex_names=COMPLEX)


def test_header_names_checked_against_the_order_asked(rc_run):
    with pytest.raises(MeasureError, match=r"rc_names.dat:1: header names 'v\(out\)'"):
        read_wrdata(rc_run / "rc_names.dat", ["v(in)", "mag_out", "v(out)"],
                    complex_names=COMPLEX)


def test_complex_names_must_be_among_names():
    with pytest.raises(MeasureError, match="not among"):
        read_wrdata(CASES / "garbled_noise_token.dat", ["a"], complex_names={"b"})


@pytest.mark.parametrize("file,message", [
    ("garbled_noise_token.dat", r"garbled_noise_token.dat:3: non-numeric token '1.785#8235e-09'"),
    ("garbled_noise_ragged.dat", r"garbled_noise_ragged.dat:3: 3 columns, expected 4"),
    ("garbled_noise_nan.dat", r"garbled_noise_nan.dat:2: non-finite value '-nan'"),
    ("garbled_noise_grid.dat", r"garbled_noise_grid.dat:2: scale column 3"),
    ("garbled_empty.dat", r"garbled_empty.dat: empty file"),
    ("no_such_file.dat", r"no_such_file.dat: no such file"),
])
def test_bad_wrdata_files_fail_naming_file_and_line(file, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / file, ["inoise_spectrum", "onoise_spectrum"])


def test_log_values_in_the_forms_ngspice_writes():
    values = read_log_values(CASES / "measure_log_sample.log",
                             ["v(out)[2]", "MAG_OUT[2]", "gain_db", "vpp", "tcross", "dly"])
    assert values["v(out)[2]"] == complex(5.295869e-01, -4.99124e-01)
    assert values["MAG_OUT[2]"] == 7.277272e-01
    assert values["gain_db"] == -2.76063
    assert values["vpp"] == 1.907948
    assert values["tcross"] == 1.323574e-10
    assert values["dly"] == 4.901450e-11


def test_repeated_log_name_refused_but_read_as_series():
    with pytest.raises(MeasureError, match="appears on 3 lines"):
        read_log_values(CASES / "measure_log_sample.log", ["code"])
    assert read_log_series(CASES / "measure_log_sample.log", "code") == [3, 7, 11]


@pytest.mark.parametrize("name,message", [
    ("gain_db", r"garbled_log.log:4: non-numeric token '1.3x5e\+01'"),
    ("nf_db", r"garbled_log.log:5: no value"),
    ("k_min", r"garbled_log.log:6: unexpected text after the value: '3.4'"),
    ("vmax", r"garbled_log.log:7: non-numeric token 'oops'"),
    ("tdone", r"no line 'tdone = ...' \(line 8: Error: measure  tdone"),
    ("s21_db", r"no line 's21_db = ...'$"),
])
def test_bad_log_lines_fail_naming_file_and_line(name, message):
    with pytest.raises(MeasureError, match=message):
        read_log_values(CASES / "garbled_log.log", [name])


def test_missing_and_empty_log():
    with pytest.raises(MeasureError, match="no such file"):
        read_log_values(CASES / "no_such.log", ["x"])
    with pytest.raises(MeasureError, match="empty file"):
        read_log_values(CASES / "garbled_empty.dat", ["x"])


def test_repeated_time_keeps_the_later_sample(tmp_path):
    print("transient with a time written twice around an event", file=sys.stderr)
    path = tmp_path / "event.dat"
    path.write_text("time v(a) v(b)\n0 0 1\n1e-9 0.2 1\n1e-9 1.8 0\n2e-9 1.8 0\n")
    data = read_transient(path, ["v(a)", "v(b)"])
    assert list(data.scale) == [0, 1e-9, 2e-9]
    assert list(data["v(a)"]) == [0, 1.8, 1.8]
    assert list(data["v(b)"]) == [1, 0, 0]


def test_time_going_back_still_fails_downstream(tmp_path):
    from measure.checks import increasing_grid
    path = tmp_path / "back.dat"
    path.write_text("time v(a)\n0 0\n2e-9 1\n1e-9 1\n")
    data = read_transient(path, ["v(a)"])
    with pytest.raises(MeasureError, match="not strictly increasing"):
        increasing_grid("time", data.scale)
