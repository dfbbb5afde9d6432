"""Tests of the package pin block's code pins"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from measure.bench import run_ngspice  # noqa: E402
from measure.spicedata import read_log_values  # noqa: E402

PINS = ["c3", "c2", "c1", "c0"]


def code_pins(tmp_path, code, vdd):
    deck = tmp_path / f"pins_{code}.sp"
    override = "" if code is None else f".param code={code}\n"
    deck.write_text(f"* code pins\n.param vdd={vdd}\n.include {ROOT / 'circuits/passives.spice'}\n"
                    f".include {ROOT / 'benches/pins.sp'}\n{override}"
                    "Rl3 code3 0 1meg\nRl2 code2 0 1meg\nRl1 code1 0 1meg\nRl0 code0 0 1meg\n"
                    "Rpin en 0 1meg\nRvss vss 0 1\n.control\nop\n"
                    "let c3 = v(code3)\nlet c2 = v(code2)\nlet c1 = v(code1)\nlet c0 = v(code0)\n"
                    f"print c3 c2 c1 c0 > levels_{code}.txt\n.endc\n.end\n")
    run_ngspice(deck, tmp_path / f"pins_{code}.log")
    levels = read_log_values(tmp_path / f"levels_{code}.txt", PINS)
    return [levels[name] for name in PINS]


def test_code_pins_follow_the_bits(tmp_path):
    print("code pins for codes 1, 6 and the reset code", file=sys.stderr)
    assert code_pins(tmp_path, 1, 1.8) == pytest.approx([0, 0, 0, 1.8])
    assert code_pins(tmp_path, 6, 1.62) == pytest.approx([0, 1.62, 1.62, 0])
    assert code_pins(tmp_path, None, 1.98) == pytest.approx([1.98, 0, 0, 0])
