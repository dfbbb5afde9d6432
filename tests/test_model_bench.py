"""Tests of the model bench's code pins"""

import importlib.util
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_code_pins_follow_the_bits():
    print("code pins for codes 1, 6 and 8", file=sys.stderr)
    bench = load_bench()
    assert bench.code_levels(1, 1.8) == {"CODE0": "1.8", "CODE1": "0", "CODE2": "0", "CODE3": "0"}
    assert bench.code_levels(6, 1.62) == {"CODE0": "0", "CODE1": "1.62", "CODE2": "1.62",
                                          "CODE3": "0"}
    assert bench.code_levels(8, 1.98)["CODE3"] == "1.98"
