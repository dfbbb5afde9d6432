"""ngspice runs for the measure tests."""

import pathlib
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent)]
CASES = HERE / "cases"


def run_deck(name, folder, replace=None):
    """Copy tests/cases/NAME into folder, replace whole lines (each must occur
    once), run `ngspice -b`, return the log text."""
    text = (CASES / name).read_text()
    lines = text.splitlines()
    for old, new in (replace or {}).items():
        assert lines.count(old) == 1, f"{name}: line {old!r} not found once"
        lines[lines.index(old)] = new
    deck = pathlib.Path(folder) / name
    deck.write_text("\n".join(lines) + "\n")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    log = proc.stdout + proc.stderr
    (pathlib.Path(folder) / (deck.stem + ".log")).write_text(log)
    assert proc.returncode == 0, f"ngspice failed on {name}:\n{log}"
    errors = [ln for ln in log.splitlines() if ln.lower().startswith("error")]
    assert not errors, f"ngspice errors in {name}: {errors}"
    return log


def test_ngspice_is_on_path():
    assert shutil.which("ngspice"), "ngspice is needed by the measure tests"
