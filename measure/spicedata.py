"""Readers of ngspice output."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasureError

SCALE_RTOL = 1e-9


@dataclass(frozen=True)
class WrData:
    path: str
    scale: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        for key, value in self.vectors.items():
            if key.lower() == name.lower():
                return value
        raise MeasureError(f"{self.path}: no vector {name!r} (have {list(self.vectors)})")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read ({exc})") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    return text


def parse_number(token, where):
    try:
        x = float(token)
    except ValueError:
        raise MeasureError(f"{where}: non-numeric token {token!r}") from None
    if not math.isfinite(x):
        raise MeasureError(f"{where}: non-finite value {token!r}")
    return x


def wrdata_layout(names, complex_names, single_scale):
    """Column roles, one per column: ('scale', name) or (part, name) with part in
    'value', 're', 'im'."""
    roles = [("scale", None)] if single_scale else []
    for name in names:
        if not single_scale:
            roles.append(("scale", name))
        if name in complex_names:
            roles += [("re", name), ("im", name)]
        else:
            roles.append(("value", name))
    return roles


def check_header(path, lineno, tokens, roles):
    where = f"{path}:{lineno}"
    if len(tokens) != len(roles):
        raise MeasureError(
            f"{where}: header has {len(tokens)} names, the layout has {len(roles)} columns "
            f"(a complex vector writes re and im columns; without wr_singlescale each "
            f"vector has its own scale column)")
    for token, (part, name) in zip(tokens, roles):
        if part != "scale" and token.lower() != name.lower():
            raise MeasureError(f"{where}: header names {token!r} where {name!r} was expected")


def read_wrdata(path, names, complex_names=(), single_scale=False):
    """Read a file written by `wrdata FILE names...`.

    Without `set wr_singlescale`, ngspice writes each vector as its own scale
    column followed by its value: 2 columns for a real vector, 3 (scale, re, im)
    for a complex one (AC node voltages). With wr_singlescale there is one scale
    column first. A `set wr_vecnames` header line is checked against `names`.
    The caller must say which vectors are complex: the column count alone is
    ambiguous (3 real vectors and 2 complex ones both give 6 columns)."""
    names = [str(n) for n in names]
    if not names:
        raise MeasureError(f"{path}: no vector names given")
    if len({n.lower() for n in names}) != len(names):
        raise MeasureError(f"{path}: vector names repeat: {names}")
    complex_names = {str(n) for n in complex_names}
    unknown = complex_names - set(names)
    if unknown:
        raise MeasureError(f"{path}: complex vectors {sorted(unknown)} are not among {names}")
    roles = wrdata_layout(names, complex_names, single_scale)
    text = read_text(path)

    # Parse rows, header first
    rows, linenos = [], []
    first = True
    for lineno, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if first and not any(is_number(tok) for tok in tokens):
            check_header(path, lineno, tokens, roles)
            first = False
            continue
        first = False
        where = f"{path}:{lineno}"
        if len(tokens) != len(roles):
            raise MeasureError(
                f"{where}: {len(tokens)} columns, expected {len(roles)} for "
                f"{describe_layout(names, complex_names, single_scale)}")
        rows.append([parse_number(tok, where) for tok in tokens])
        linenos.append(lineno)
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    # Check the repeated scale columns
    table = np.array(rows)
    scale_cols = [i for i, (part, _) in enumerate(roles) if part == "scale"]
    scale = table[:, scale_cols[0]]
    tol = SCALE_RTOL * max(float(np.max(np.abs(scale))), 1e-300)
    for col in scale_cols[1:]:
        bad = np.flatnonzero(np.abs(table[:, col] - scale) > tol)
        if bad.size:
            raise MeasureError(
                f"{path}:{linenos[bad[0]]}: scale column {col + 1} ({table[bad[0], col]:.9g}) "
                f"differs from column {scale_cols[0] + 1} ({scale[bad[0]]:.9g}): "
                f"wrong layout ({describe_layout(names, complex_names, single_scale)})?")

    # Assemble the vectors
    vectors = {}
    for name in names:
        cols = {part: i for i, (part, n) in enumerate(roles) if n == name and part != "scale"}
        if "value" in cols:
            vectors[name] = table[:, cols["value"]].copy()
        else:
            vectors[name] = table[:, cols["re"]] + 1j * table[:, cols["im"]]
    return WrData(path=str(path), scale=scale.copy(), vectors=vectors)


def without_repeated_scale(data):
    """A transient record with each run of equal time points cut to its last
    sample. ngspice can write two points at one time around an event or a
    breakpoint, and the later one holds the state after it."""
    keep = np.append(data.scale[1:] != data.scale[:-1], True)
    return WrData(path=data.path, scale=data.scale[keep],
                  vectors={name: vector[keep] for name, vector in data.vectors.items()})


def read_transient(path, names):
    """A transient written by `wrdata` with `set wr_singlescale`, repeated time
    points cut."""
    return without_repeated_scale(read_wrdata(path, names, single_scale=True))


def describe_layout(names, complex_names, single_scale):
    kinds = ", ".join(f"{n} ({'complex' if n in complex_names else 'real'})" for n in names)
    return f"{kinds}{', single scale' if single_scale else ''}"


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


LOG_VALUE = re.compile(r"^([^\s,]+)(?:\s*,\s*([^\s,]+))?(.*)$")
TRAILER = re.compile(r"^\s*[A-Za-z_]+\s*=\s*(\S+)")


def parse_log_value(text, where):
    """'1.2e-3', '1.2e-3,-4e-4' (complex print) or '1.2e-3 at= 5e-9' (.meas)."""
    m = LOG_VALUE.match(text.strip())
    if not m or not m.group(1):
        raise MeasureError(f"{where}: no value after '='")
    value = parse_number(m.group(1), where)
    if m.group(2) is not None:
        value = complex(value, parse_number(m.group(2), where))
    rest = m.group(3)
    while rest.strip():
        t = TRAILER.match(rest)
        if not t:
            raise MeasureError(f"{where}: unexpected text after the value: {rest.strip()!r}")
        parse_number(t.group(1), where)
        rest = rest[t.end():]
    return value


def log_matches(path, name):
    text = read_text(path)
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=(.*)$", re.IGNORECASE)
    found = []
    for lineno, line in enumerate(text.splitlines(), start=1):
        m = pattern.match(line)
        if m:
            found.append((lineno, m.group(1)))
    if not found:
        hint = ""
        failed = re.compile(r"\bmeas\w*\s+\w+\s+" + re.escape(name) + r"\b.*failed|"
                            r"measure\s+" + re.escape(name) + r"\b", re.IGNORECASE)
        for lineno, line in enumerate(text.splitlines(), start=1):
            if failed.search(line):
                hint = f" (line {lineno}: {line.strip()})"
                break
        raise MeasureError(f"{path}: no line '{name} = ...'{hint}")
    return text, found


def read_log_values(path, names):
    """Values of 'name = number' lines (ngspice print, echo, .meas), matched without
    regard to case. A name found on more than one line is refused: use
    read_log_series for values printed once per run of a loop."""
    values = {}
    for name in names:
        _, found = log_matches(path, name)
        if len(found) > 1:
            lines = ", ".join(str(n) for n, _ in found)
            raise MeasureError(f"{path}: '{name} = ...' appears on {len(found)} lines ({lines})")
        lineno, rest = found[0]
        values[name] = parse_log_value(rest, f"{path}:{lineno}")
    return values


def read_log_series(path, name):
    """Every value of 'name = number' in the order of the log."""
    _, found = log_matches(path, name)
    return [parse_log_value(rest, f"{path}:{lineno}") for lineno, rest in found]
