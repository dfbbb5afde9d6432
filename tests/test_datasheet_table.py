"""Tests of the datasheet's results table."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import datasheet_table  # noqa: E402
from datasheet_table import TableError, read_values, table  # noqa: E402

GAIN = {"name": "s21", "about": "S21", "unit": "dB", "min": 13.0, "max": None}
NOISE = {"name": "nf", "about": "NF", "unit": "dB", "min": None, "max": 5.0}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [(17.0, 14.0), (14.0, 17.0)])
def test_worst_of_two_values_is_taken_in_either_order(tmp_path, order):
    body = "".join(f"s21,tt sample {n},{value},dB,schematic\n" for n, value in enumerate(order))
    values = read_values(write(tmp_path, "row,where,value,unit,netlist\n" + body))
    lines = table([GAIN], values)
    print(lines[-1])
    assert "| 14 (worst of 2) |" in lines[-1]
    assert lines[-1].endswith("| 1 |")


def test_a_missed_row_is_bold_and_its_margin_negative(tmp_path):
    values = read_values(write(tmp_path, "row,where,value,unit,netlist\n"
                                         "nf,tt,3.4,dB,schematic\nnf,ss_hot,5.5,dB,schematic\n"))
    lines = table([NOISE], values)
    print(lines[-1])
    assert "| 3.4 | **5.5** |" in lines[-1]
    assert lines[-1].endswith("| -0.5 |")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(TableError, match="not a number"):
        read_values(write(tmp_path, "row,where,value,unit,netlist\ns21,tt,lots,dB,schematic\n"))


def test_missing_file_and_wrong_header_fail(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        read_values(tmp_path / "absent.csv")
    with pytest.raises(TableError, match="not a values table"):
        read_values(write(tmp_path, "a,b\n1,2\n"))


def test_markers_must_be_there(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text("no markers\n")
    with pytest.raises(TableError, match="marker"):
        datasheet_table.replace_between_markers(document, ["| x |"])


def test_figures_table_reads_each_place(tmp_path):
    for place, value in (("tt", 1.5), ("ss_hot", 2.5)):
        (tmp_path / place).mkdir()
        (tmp_path / place / "command.log").write_text(f"model: fit\nk1 = {value}\nq1 = 7\n")
    lines = datasheet_table.figures_table(tmp_path, ["tt", "ss_hot"], ["k1", "q1"])
    print("\n".join(lines))
    assert lines[2] == "| k1 | 1.5 | 2.5 |"
    assert lines[3] == "| q1 | 7 | 7 |"


def test_figures_table_refuses_a_missing_figure(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("k1 = 1\n")
    with pytest.raises(TableError, match="no figure q1"):
        datasheet_table.figures_table(tmp_path, ["tt"], ["q1"])


def test_figures_table_reads_a_deck_post_log(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "post.log").write_text("step_min_db = 11.5\nnf_db = 8.25\n")
    lines = datasheet_table.figures_table(tmp_path, ["tt"], ["nf_db", "step_min_db"])
    assert lines[2] == "| nf_db | 8.25 |"
    assert lines[3] == "| step_min_db | 11.5 |"


def test_figures_table_refuses_a_place_with_neither_log(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(TableError):
        datasheet_table.figures_table(tmp_path, ["tt"], ["nf_db"])
