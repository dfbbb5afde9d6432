"""Tests of the cal bench's tone level and supply-step trigger"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from benchload import load_bench  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_tone_amplitude_makes_the_available_power():
    print("tone EMF for -25 and -35 dBm", file=sys.stderr)
    bench = load_bench("cal")
    assert bench.tone_amplitude(-25.0) == pytest.approx(35.57e-3, rel=1e-3)
    assert bench.tone_amplitude(-35.0) == pytest.approx(35.57e-3 / 10 ** 0.5, rel=1e-3)
    # 1 mW into a matched 50 ohm load needs 0.632 V peak at the source
    assert bench.tone_amplitude(0.0) == pytest.approx(0.6325, rel=1e-3)


def test_step_match_names_every_bit():
    bench = load_bench("cal")
    assert bench.step_match(5) == "[det_en_d ~upd_d ~code3_d code2_d ~code1_d code0_d]"
    assert bench.step_match(8) == "[det_en_d ~upd_d code3_d ~code2_d ~code1_d ~code0_d]"
    assert bench.step_match(0).count("~") == 5


def test_step_match_refuses_a_code_off_the_bank():
    bench = load_bench("cal")
    for code in (-1, 16):
        with pytest.raises(MeasureError, match="outside 0..15"):
            bench.step_match(code)
