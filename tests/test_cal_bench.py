"""Tests of the tone level and the command benches' parameter files"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from measure import MeasureError, tone  # noqa: E402
from measure.bench import run_ngspice, write_params  # noqa: E402


def test_tone_amplitude_makes_the_available_power():
    print("tone EMF for -25 and -35 dBm", file=sys.stderr)
    assert tone.emf_from_dbm(-25.0) == pytest.approx(35.57e-3, rel=1e-3)
    assert tone.emf_from_dbm(-35.0) == pytest.approx(35.57e-3 / 10 ** 0.5, rel=1e-3)
    # 1 mW into a matched 50 ohm load needs 0.632 V peak at the source
    assert tone.emf_from_dbm(0.0) == pytest.approx(0.6325, rel=1e-3)
    assert tone.dbm_available(tone.emf_from_dbm(-25.0)) == pytest.approx(-25.0, abs=1e-9)


def test_parameter_file_reaches_the_deck_and_its_control(tmp_path):
    print("parameter file read by a deck run from its run folder", file=sys.stderr)
    write_params(tmp_path, "bench_params.sp", [], {"tone_emf": "35.6m", "peak_code": 5},
                 control=["peak_code"])
    deck = tmp_path / "decks" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("* parameter file check\n.include bench_params.sp\n"
                    "V1 a 0 {tone_emf}\nR1 a 0 1k\n.control\nop\n"
                    "let both = v(a) + peak_code\nprint both > both.txt\n.endc\n.end\n")
    run_ngspice(deck, tmp_path / "bench.log", tmp_path)
    assert "5.0356" in (tmp_path / "both.txt").read_text()


def test_parameter_file_refuses_bad_names(tmp_path):
    with pytest.raises(MeasureError, match="no parameter name"):
        write_params(tmp_path, "bad.sp", [], {"Tone-EMF": 1})
    with pytest.raises(MeasureError, match="have no parameter"):
        write_params(tmp_path, "bad.sp", [], {"tone_emf": 1}, control=["peak_code"])


def test_missing_parameter_file_fails_the_run(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* missing file\n.include nothing_params.sp\nR1 a 0 1k\n"
                    ".control\nop\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        run_ngspice(deck, tmp_path / "bench.log")
