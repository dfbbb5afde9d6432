"""Helpers shared by the bench post-scripts: the run folder, per-code files, figures."""

import os
import re
import subprocess
from pathlib import Path

from .errors import MeasureError
from .spicedata import read_wrdata

CODES = range(16)
F_CENTER = 2.44e9
BAND = (2.40e9, 2.48e9)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set: run this through signoff")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"{path}: no such run folder")
    return path


def read_codes(folder, stem, names, complex_names=()):
    """One wrdata file a code, named STEM_CODE.dat, with a single scale column."""
    return [read_wrdata(folder / f"{stem}_{code}.dat", names, complex_names, single_scale=True)
            for code in CODES]


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def project_root():
    return Path(__file__).resolve().parent.parent


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff")
    return value


def write_deck(template, folder, name, fields):
    """Copy a deck template, filling @FIELD@ markers, and refuse one left unfilled."""
    text = Path(template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise MeasureError(f"{template}: the marker {left[0]} was left unfilled")
    deck = folder / name
    deck.write_text(text)
    return deck


def run_ngspice(deck, log):
    """Run a deck in its own folder, named relative to it. A non-zero exit, an
    error line or a library that failed to load makes the run worthless, so
    each raises."""
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    text = Path(log).read_text()
    bad = [line.strip() for line in text.splitlines()
           if re.search(r"^\s*(error|fatal)\b|failed to load|cannot open|timestep too small|"
                        r"simulation\(s\) aborted", line, re.IGNORECASE)]
    if done.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {done.returncode}"
        raise MeasureError(f"{deck.name}: ngspice failed: {detail} (see {log})")
    return text
