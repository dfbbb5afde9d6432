"""Helpers shared by the bench post-scripts: the run folder, per-code files, figures."""

import os
import re
import subprocess
from pathlib import Path

from . import checks, sparam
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


def write_params(folder, name, includes=(), params=None, control=()):
    """A run's parameter file for a bench deck: the corner's files to include,
    .param lines, and .csparam lines for the values that the control section
    reads."""
    lines = [f"* {name}, written for this run by its command bench"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    for key, value in (params or {}).items():
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", key):
            raise MeasureError(f"{key!r} is no parameter name")
        lines.append(f".param {key}={value}")
        if key in control:
            lines.append(f".csparam {key}={key}")
    unknown = set(control) - set(params or {})
    if unknown:
        raise MeasureError(f"control values {sorted(unknown)} have no parameter")
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run_ngspice(deck, log, folder=None, env=None):
    """Run a deck with its outputs in `folder` (the deck's own folder unless
    given), with `env` for its environment if given. A non-zero exit, an error line or a library that failed to load
    makes the run worthless, so each raises."""
    deck = Path(deck).resolve()
    folder = Path(folder) if folder is not None else deck.parent
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, env=env, check=False)
    text = Path(log).read_text()
    bad = [line.strip() for line in text.splitlines()
           if re.search(r"^\s*(error|fatal)\b|failed to load|cannot open|timestep too small|"
                        r"simulation\(s\) aborted|could not find include file", line, re.IGNORECASE)]
    if done.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {done.returncode}"
        raise MeasureError(f"{deck.name}: ngspice failed: {detail} (see {log})")
    return text


def ac_s21_of_codes(root, folder, corner, log):
    """S21 in dB at 2.44 GHz of every code, from the AC deck of the cal bench run
    in `folder` with the corner's files `corner`."""
    write_params(folder, "cal_params.sp", corner)
    run_ngspice(Path(root) / "benches" / "cal_ac.sp", Path(folder) / log, folder)
    ac = read_codes(folder, "ac", ["v(rfout,vss)"], ["v(rfout,vss)"])
    return [float(sparam.db(2 * data["v(rfout,vss)"][checks.index_at(data.scale, F_CENTER)]))
            for data in ac]
