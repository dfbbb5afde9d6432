"""Tests of the model linearity record in both gain modes"""

import importlib.util
import math
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT), str(HERE)]

from modelcase import parameters  # noqa: E402
from measure.vamodel import compile_model, dbm_available, iip3_estimate_dbm  # noqa: E402

spec = importlib.util.spec_from_file_location("linearity", ROOT / "tools" / "linearity.py")
linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity)

# stage 1 alone is cubic, ten times stronger in high gain
CUBIC = {0: -20.0, 1: -2.0}


# coarser level grids than the record's, to keep the test short
TWO_TONE_LEVELS = {mode: [low + 4.0 * index for index in range(11)]
                   for mode, low in linearity.LOWEST_DBM.items()}
SINGLE_TONE_LEVELS = {mode: [low + 1.0 * index for index in range(41)]
                      for mode, low in linearity.LOWEST_DBM.items()}


@pytest.fixture(autouse=True, scope="module")
def coarse_levels():
    saved = linearity.TWO_TONE_LEVELS, linearity.SINGLE_TONE_LEVELS
    linearity.TWO_TONE_LEVELS, linearity.SINGLE_TONE_LEVELS = TWO_TONE_LEVELS, SINGLE_TONE_LEVELS
    yield
    linearity.TWO_TONE_LEVELS, linearity.SINGLE_TONE_LEVELS = saved


@pytest.fixture(scope="module")
def measured(tmp_path_factory, coarse_levels):
    folder = tmp_path_factory.mktemp("linearity")
    osdi = compile_model(ROOT / "model" / "lna.va", folder)
    params = dict(parameters(c31=CUBIC[0], c31_lg=CUBIC[1], f01_lg=2.44e9, f02_7=2.44e9), code=7)
    modes = {}
    for mode in linearity.MODES:
        print(f"linearity sweeps in {linearity.MODE_NAMES[mode]}", file=sys.stderr)
        modes[mode] = linearity.linearity("tt", osdi, params, folder, mode)
    return params, modes


@pytest.mark.parametrize("mode", [0, 1])
def test_each_mode_gives_its_own_cubic(measured, mode):
    _, modes = measured
    expected = dbm_available(math.sqrt(4 / (3 * -CUBIC[mode])))
    result = modes[mode]
    print(f"mode {mode}: IIP3 {result['intercept'].iip3_dbm:.2f} dBm against {expected:.2f} dBm, "
          f"P1dB {result['p1db']:.2f} dBm, gain {result['ac_gain']:.2f} dB")
    assert result["intercept"].iip3_dbm == pytest.approx(expected, abs=0.3)
    assert expected - result["p1db"] == pytest.approx(9.64, abs=0.3)
    assert result["ac_gain"] == pytest.approx(20 * math.log10(2 * (2.0, 0.5)[mode] * 1.5), abs=0.1)


def test_records_list_both_modes(measured):
    params, modes = measured
    results = [{"corner": "tt", "params": params, "bench": "not rerun", "modes": modes},
               {"corner": "ss_hot", "params": params, "bench": "not rerun", "modes": {0: modes[0]},
                "error": "low-gain sweep failed"}]
    text = "\n".join(linearity.text_record(results, ["header"]))
    table = "\n".join(linearity.markdown_record(results, "abc1234", 60.0, True))
    assert text.count("-- high gain") == 2 and text.count("-- low gain") == 1
    assert "| tt | high gain | 7 |" in table and "| tt | low gain | 7 |" in table
    assert "| ss_hot | low gain | | | not measured |" in table
    assert "The run at ss_hot failed: low-gain sweep failed" in table
    print("both modes are recorded, and a missing mode is written as not measured")


def test_low_gain_sweeps_hold_with_fitted_cubics(tmp_path):
    # parameters of a fit at tt on the schematic, where both stages are cubic
    params = dict(parameters(k1=6.38, f01=2.573e9, q1=5.94, c31=-4.76, k1_lg=1.43,
                             f01_lg=2.717e9, q1_lg=1.26, c31_lg=-1.06, k2=0.588, q2=3.03,
                             k2_tilt=0.56, q2_tilt=-1.55, c32=-1.43, f02_11=2.549e9), code=11)
    osdi = compile_model(ROOT / "model" / "lna.va", tmp_path)
    result = linearity.linearity("tt", osdi, params, tmp_path, 1)
    estimate = iip3_estimate_dbm(params, 1)
    print(f"low gain: IIP3 {result['intercept'].iip3_dbm:.2f} dBm against an estimate of "
          f"{estimate:.2f} dBm, P1dB {result['p1db']:.2f} dBm")
    assert result["intercept"].iip3_dbm == pytest.approx(estimate, abs=1.5)
    assert result["intercept"].iip3_dbm - result["p1db"] == pytest.approx(9.64, abs=1.0)
