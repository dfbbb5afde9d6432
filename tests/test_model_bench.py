"""Tests of the model bench's code pins"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from benchload import load_bench  # noqa: E402


def test_code_pins_follow_the_bits():
    print("code pins for codes 1, 6 and 8", file=sys.stderr)
    bench = load_bench("model")
    assert bench.code_levels(1, 1.8) == {"CODE0": "1.8", "CODE1": "0", "CODE2": "0", "CODE3": "0"}
    assert bench.code_levels(6, 1.62) == {"CODE0": "0", "CODE1": "1.62", "CODE2": "1.62",
                                          "CODE3": "0"}
    assert bench.code_levels(8, 1.98)["CODE3"] == "1.98"
