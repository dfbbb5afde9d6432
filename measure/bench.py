"""Helpers shared by the bench post-scripts: the run folder, per-code files, figures."""

import os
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
