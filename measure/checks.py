"""Input checks and frequency grids."""

import math

import numpy as np

from .errors import MeasureError

GRID_RTOL = 1e-6


def real_array(name, values, min_len=1):
    try:
        arr = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not an array of real numbers ({exc})") from None
    if arr.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {arr.shape}")
    if arr.size < min_len:
        raise MeasureError(f"{name}: {arr.size} values, need at least {min_len}")
    bad = np.flatnonzero(~np.isfinite(arr))
    if bad.size:
        raise MeasureError(f"{name}: non-finite value {arr[bad[0]]} at index {bad[0]}")
    return arr


def complex_array(name, values, min_len=1):
    try:
        arr = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not an array of complex numbers ({exc})") from None
    if arr.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {arr.shape}")
    if arr.size < min_len:
        raise MeasureError(f"{name}: {arr.size} values, need at least {min_len}")
    bad = np.flatnonzero(~np.isfinite(arr))
    if bad.size:
        raise MeasureError(f"{name}: non-finite value {arr[bad[0]]} at index {bad[0]}")
    return arr


def real_number(name, value):
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(x):
        raise MeasureError(f"{name}: not finite: {x}")
    return x


def record(t, x, name="signal", min_len=2, time_name="time"):
    """A sampled signal: real, finite time and value arrays of equal length."""
    t = real_array(time_name, t, min_len=min_len)
    x = real_array(name, x, min_len=min_len)
    if len(t) != len(x):
        raise MeasureError(f"lengths differ: {time_name} has {len(t)} values, {name} {len(x)}")
    return t, x


def same_length(**arrays):
    lengths = {name: len(arr) for name, arr in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"lengths differ: {lengths}")


def same_grid(name_a, grid_a, name_b, grid_b, rtol=GRID_RTOL):
    if len(grid_a) != len(grid_b):
        raise MeasureError(
            f"frequency grids differ: {name_a} has {len(grid_a)} points, {name_b} {len(grid_b)}")
    scale = max(float(np.max(np.abs(grid_a))), 1e-300)
    diff = np.abs(np.asarray(grid_a) - np.asarray(grid_b))
    bad = np.flatnonzero(diff > rtol * scale)
    if bad.size:
        i = bad[0]
        raise MeasureError(
            f"frequency grids differ: {name_a}[{i}] = {grid_a[i]:.9g}, {name_b}[{i}] = {grid_b[i]:.9g}")


def increasing_grid(name, grid):
    if grid.size > 1 and np.any(np.diff(grid) <= 0):
        i = int(np.flatnonzero(np.diff(grid) <= 0)[0])
        raise MeasureError(
            f"{name}: not strictly increasing at index {i + 1} ({grid[i]:.9g} then {grid[i + 1]:.9g})")


def index_at(freq, f_hz, rtol=GRID_RTOL):
    """Index of the grid point at f_hz; refuses a frequency that is not on the grid
    (interpolating a narrow tuned response between points would hide errors)."""
    freq = real_array("frequency", freq)
    f_hz = real_number("frequency wanted", f_hz)
    i = int(np.argmin(np.abs(freq - f_hz)))
    if abs(freq[i] - f_hz) > rtol * abs(f_hz):
        raise MeasureError(
            f"{f_hz:.9g} Hz is not on the frequency grid (nearest point {freq[i]:.9g} Hz)")
    return i


def band_indices(freq, f_lo, f_hi, rtol=GRID_RTOL):
    """Indices of grid points in [f_lo, f_hi]; the grid must cover the whole band."""
    freq = real_array("frequency", freq)
    f_lo = real_number("band start", f_lo)
    f_hi = real_number("band stop", f_hi)
    if f_lo > f_hi:
        raise MeasureError(f"band start {f_lo:.9g} Hz above band stop {f_hi:.9g} Hz")
    tol = rtol * max(abs(f_lo), abs(f_hi))
    if freq.min() > f_lo + tol or freq.max() < f_hi - tol:
        raise MeasureError(
            f"the sweep {freq.min():.9g}..{freq.max():.9g} Hz does not cover the band "
            f"{f_lo:.9g}..{f_hi:.9g} Hz")
    idx = np.flatnonzero((freq >= f_lo - tol) & (freq <= f_hi + tol))
    if idx.size == 0:
        raise MeasureError(f"no frequency point in the band {f_lo:.9g}..{f_hi:.9g} Hz")
    return idx
