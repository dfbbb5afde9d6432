"""Tests of the datasheet plots' readers."""

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent)]

from measure import MeasureError  # noqa: E402


def load_plots():
    spec = importlib.util.spec_from_file_location("datasheet_plots",
                                                  HERE.parent / "tools" / "datasheet_plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load_plots()

RECORD = ("command = signoff sim signoff/arbtunedlna.toml sparam --corner tt "
          "--out build/datasheet/sparam_tt\ncorner = tt\ncommit = 04de912\nexit = 0\n")


def write_run(base, record=RECORD, folder=True):
    (base / "sparam_tt.run").write_text(record)
    if folder:
        (base / "sparam_tt" / "spec" / "sparam" / "tt").mkdir(parents=True)


# run records

def test_record_gives_command_corner_commit_and_folder(tmp_path):
    write_run(tmp_path)
    run = plots.read_run(tmp_path, "sparam_tt")
    print("footer:", run.footer())
    assert run.bench == "sparam" and run.corner == "tt" and run.commit == "04de912"
    assert run.folder == tmp_path / "sparam_tt" / "spec" / "sparam" / "tt"
    assert "signoff sim" in run.footer() and "04de912" in run.footer()


def test_record_of_a_dirty_tree_keeps_its_mark(tmp_path):
    write_run(tmp_path, RECORD.replace("04de912", "04de912+changes"))
    assert plots.read_run(tmp_path, "sparam_tt").commit == "04de912+changes"


def test_missing_record_or_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        plots.read_run(tmp_path, "sparam_tt")
    write_run(tmp_path, folder=False)
    with pytest.raises(MeasureError, match="no run folder"):
        plots.read_run(tmp_path, "sparam_tt")


@pytest.mark.parametrize("record, message", [
    (RECORD.replace("exit = 0", "exit = 1"), "exited with 1"),
    (RECORD.replace("commit = 04de912\n", ""), "no commit"),
    (RECORD.replace("commit = 04de912", "commit = unknown"), "not a hash"),
    (RECORD.replace("corner = tt", "corner = ss_hot"), "names no bench"),
    (RECORD + "garbage\n", "unreadable line"),
])
def test_garbled_record_fails(tmp_path, record, message):
    write_run(tmp_path, record)
    with pytest.raises(MeasureError, match=message):
        plots.read_run(tmp_path, "sparam_tt")


def test_run_whose_only_fault_is_a_missed_row_is_read(tmp_path):
    write_run(tmp_path, RECORD.replace("exit = 0", "exit = 1"))
    (tmp_path / "sparam_tt.log").write_text(
        "row s21, met on the schematic: 17.5 dB (at least 13) at tt\n"
        "row nf_budget, missed on the schematic: 4.67 dB (at most 4.5) at tt\n")
    assert plots.read_run(tmp_path, "sparam_tt").corner == "tt"


@pytest.mark.parametrize("log", [
    "row s21, not measured: 1 of 1 runs gave no value at tt\n",
    "row s21, met on the schematic: 17.5 dB (at least 13) at tt\n",
    "ngspice crashed\n",
])
def test_run_that_exited_1_for_another_reason_fails(tmp_path, log):
    write_run(tmp_path, RECORD.replace("exit = 0", "exit = 1"))
    (tmp_path / "sparam_tt.log").write_text(log)
    with pytest.raises(MeasureError, match="exited with 1"):
        plots.read_run(tmp_path, "sparam_tt")


# S-parameter files

def test_sparam_reader_known_answer(tmp_path):
    write_run(tmp_path)
    run = plots.read_run(tmp_path, "sparam_tt")
    freq = np.array([1e9, 2.44e9, 5e9])
    for code in range(16):
        # v(rfin) = 0.55 makes S11 = 0.1 (-20 dB), v(rfout,vss) = 2.5 makes S21 = 5 (13.98 dB)
        rows = [f"{f:.6e} 0.55 0.0 {2.5 + 0.1 * code:.6e} 0.0" for f in freq]
        (run.folder / f"fwd_{code}.dat").write_text(
            "frequency v(rfin) v(rfin) v(rfout,vss) v(rfout,vss)\n" + "\n".join(rows) + "\n")
    got_freq, s21, s11 = plots.read_sparam(run)
    print("S21 of code 0:", s21[0])
    assert got_freq == pytest.approx(freq)
    assert s21[0] == pytest.approx(20 * np.log10(5.0), abs=1e-6)
    assert s21[15][1] > s21[0][1]
    assert s11 == pytest.approx(np.full((16, 3), -20.0), abs=1e-6)


def test_sparam_reader_refuses_a_missing_or_garbled_file(tmp_path):
    write_run(tmp_path)
    run = plots.read_run(tmp_path, "sparam_tt")
    with pytest.raises(MeasureError, match="fwd_0.dat"):
        plots.read_sparam(run)
    (run.folder / "fwd_0.dat").write_text("frequency v(rfin) v(rfin) v(rfout,vss) v(rfout,vss)\n1e9 x 0 1 0\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        plots.read_sparam(run)


def test_noise_and_cal_readers_refuse_an_empty_run_folder(tmp_path):
    write_run(tmp_path)
    run = plots.read_run(tmp_path, "sparam_tt")
    with pytest.raises(MeasureError, match="run.sp"):
        plots.read_noise(run)
    with pytest.raises(MeasureError, match="header.spice"):
        plots.header_vdd(run)
    with pytest.raises(MeasureError, match="cal_tran.dat"):
        plots.read_cal(run, 1.8)


# model against transistors

MODEL_HEADER = "freq_hz,code,s21_db_transistors,s21_db_model\n"


def test_model_reader_groups_codes_and_sorts_frequency(tmp_path):
    path = tmp_path / "model_s21.csv"
    path.write_text(MODEL_HEADER + "2.44e9,3,18.0,17.6\n2.40e9,3,17.5,17.2\n"
                    "2.40e9,7,16.0,16.4\n2.44e9,7,16.8,16.9\n")
    curves = plots.read_model_s21(path)
    print("codes:", sorted(curves))
    assert sorted(curves) == [3, 7]
    freq, transistors, model = curves[3]
    assert freq == pytest.approx([2.40e9, 2.44e9])
    assert transistors == pytest.approx([17.5, 18.0])
    assert model == pytest.approx([17.2, 17.6])


@pytest.mark.parametrize("text, message", [
    ("freq_hz,code,s21_db_model,s21_db_transistors\n2.4e9,3,1,2\n2.44e9,3,1,2\n", "columns"),
    (MODEL_HEADER, "no rows"),
    (MODEL_HEADER + "2.4e9,3,17.0\n", "unreadable row"),
    (MODEL_HEADER + "2.4e9,3,17.0,abc\n", "unreadable row"),
    (MODEL_HEADER + "2.4e9,16,17.0,17.1\n2.44e9,16,17.0,17.1\n", "outside"),
    (MODEL_HEADER + "2.4e9,3,17.0,17.1\n", "single frequency"),
    (MODEL_HEADER + "2.4e9,3,nan,17.1\n2.44e9,3,17.0,17.1\n", "non-finite"),
])
def test_model_reader_refuses_garbled_files(tmp_path, text, message):
    path = tmp_path / "model_s21.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        plots.read_model_s21(path)


def test_model_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        plots.read_model_s21(tmp_path / "model_s21.csv")


def test_model_plot_is_small(tmp_path):
    folder = tmp_path / "model_tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    rows = [f"{f:.6e},{code},{18 - abs(code - 5) * 0.3:.3f},{17.8 - abs(code - 5) * 0.3:.3f}"
            for code in range(16) for f in np.linspace(2.3e9, 2.6e9, 7)]
    (folder / "model_s21.csv").write_text(MODEL_HEADER + "\n".join(rows) + "\n")
    (tmp_path / "model_tt.run").write_text(
        RECORD.replace("sparam --corner tt --out build/datasheet/sparam_tt",
                       "model --corner tt --out build/datasheet/model_tt"))
    png = tmp_path / "plots" / "model_s21.png"
    plots.plot_model(plots.read_run(tmp_path, "model_tt"), png)
    assert png.stat().st_size < 100 * 1024


# intermodulation levels

INTERMOD_HEADER = ("mode,kind,level_dbm,fundamental_low_dbm,fundamental_high_dbm,"
                   "product_low_dbm,product_high_dbm,gain_db\n")


def intermod_rows():
    rows = []
    for mode, gain in (("high", 16.0), ("low", 4.5)):
        for level in (-36.0, -33.0, -30.0):
            rows.append(f"{mode},two_tone,{level},{level + gain},{level + gain - 0.2},"
                        f"{3 * level + 40},{3 * level + 40.5},")
        for level in (-40.0, -37.0, -34.0):
            rows.append(f"{mode},one_tone,{level},,,,,{gain}")
    return rows


def test_intermod_reader_groups_modes_and_kinds(tmp_path):
    path = tmp_path / "intermod_levels.csv"
    path.write_text(INTERMOD_HEADER + "\n".join(intermod_rows()) + "\n")
    table = plots.read_intermod(path)
    print("groups:", sorted(table))
    assert len(table[("low", "two_tone")]) == 3
    assert table[("high", "two_tone")][1]["product_high_dbm"] == pytest.approx(-58.5)
    assert table[("low", "one_tone")][0]["gain_db"] == pytest.approx(4.5)


@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows[:-1], "fewer than three"),
    (lambda rows: rows + ["mid,two_tone,-30,1,1,1,1,"], "unknown mode"),
    (lambda rows: rows + ["low,one_tone,-30,,,,,abc"], "unreadable row"),
    (lambda rows: rows + ["low,one_tone,-30,,,,,nan"], "non-finite"),
])
def test_intermod_reader_refuses_garbled_files(tmp_path, edit, message):
    path = tmp_path / "intermod_levels.csv"
    path.write_text(INTERMOD_HEADER + "\n".join(edit(intermod_rows())) + "\n")
    with pytest.raises(MeasureError, match=message):
        plots.read_intermod(path)


def test_intermod_reader_refuses_other_columns(tmp_path):
    path = tmp_path / "intermod_levels.csv"
    path.write_text(INTERMOD_HEADER.replace("gain_db", "gain") + "\n".join(intermod_rows()) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        plots.read_intermod(path)


def test_calibrated_code_is_the_peak_at_the_centre(tmp_path):
    write_run(tmp_path)
    run = plots.read_run(tmp_path, "sparam_tt")
    freq = np.array([2.40e9, 2.44e9, 2.48e9])
    for code in range(16):
        # the gain at 2.44 GHz peaks at code 9, and at 2.40 GHz at code 2
        centre = 3.0 - abs(code - 9) * 0.1
        edge = 3.0 - abs(code - 2) * 0.1
        values = (edge, centre, 1.0)
        rows = [f"{f:.6e} 0.55 0.0 {v:.6e} 0.0" for f, v in zip(freq, values)]
        (run.folder / f"high_{code}.dat").write_text(
            "frequency v(rfin) v(rfin) v(rfout,vss) v(rfout,vss)\n" + "\n".join(rows) + "\n")
    assert plots.calibrated_code(run) == 9
    (run.folder / "high_4.dat").unlink()
    with pytest.raises(MeasureError, match="high_4.dat"):
        plots.calibrated_code(run)
