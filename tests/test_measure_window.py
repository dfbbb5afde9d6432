"""Tests of the calibrated window."""

import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent)]

from measure import MeasureError  # noqa: E402
from measure.window import calibrated_window, figure_over_window  # noqa: E402

#         code:  0     1     2     3     4
S21 = [14.2, 10.0, 15.0, 13.9, 14.5]          # window: best 15.0, floor 14.0 -> codes 0, 2, 4
NF = [3.1, 9.0, 2.5, 7.0, 2.8]                # worst (max) in window: 3.1 at code 0
GAIN = [14.2, 10.0, 15.0, 13.9, 14.5]         # worst (min) in window: 14.2 at code 0


def test_window_codes():
    assert calibrated_window(S21) == (0, 2, 4)


def test_worst_max_and_min_in_both_orders():
    r = figure_over_window(S21, NF, "max")
    assert (r.codes, r.worst, r.worst_code) == ((0, 2, 4), 3.1, 0)
    assert figure_over_window(S21, GAIN, "min").worst == 14.2
    rev = figure_over_window(S21[::-1], NF[::-1], "max")
    assert (rev.codes, rev.worst, rev.worst_code) == ((0, 2, 4), 3.1, 4)
    assert figure_over_window(S21[::-1], GAIN[::-1], "min").worst == 14.2


def test_max_and_min_differ_so_a_swap_fails():
    assert figure_over_window(S21, NF, "min").worst == 2.5
    assert figure_over_window(S21, NF, "max").worst == 3.1


def test_out_of_window_extremes_at_both_ends_are_ignored():
    s21 = [9.0, 15.0, 14.6, 9.0]
    nf = [20.0, 2.0, 2.4, 30.0]
    assert figure_over_window(s21, nf, "max").worst == 2.4
    assert figure_over_window(s21, nf, "min").worst == 2.0


def test_exactly_one_db_below_the_best_is_in():
    assert calibrated_window([15.0, 14.0, 13.99]) == (0, 1)
    assert calibrated_window([14.3, 13.3, 13.2]) == (0, 1)  # 14.3 - 13.3 is 1.0000000000000018
    assert calibrated_window([15.0, 14.0], within_db=0.5) == (0,)


@pytest.mark.parametrize("s21,fig,worst,message", [
    ([15.0, 14.5], [2.0], "max", "lengths differ"),
    ([15.0, float("nan")], [2.0, 2.1], "max", "S21 by code: non-finite"),
    ([15.0, 14.5], [2.0, float("nan")], "max", "figure by code: non-finite"),
    ([], [], "max", "0 values"),
    ([15.0, 14.5], [2.0, 2.1], "worst", "worst must be 'max' or 'min'"),
])
def test_refusals(s21, fig, worst, message):
    with pytest.raises(MeasureError, match=message):
        figure_over_window(s21, fig, worst)
