"""S-parameter figures."""

from dataclasses import dataclass

import numpy as np

from . import checks
from .errors import MeasureError


@dataclass(frozen=True)
class SParams:
    freq: np.ndarray
    s11: np.ndarray
    s21: np.ndarray
    s12: np.ndarray
    s22: np.ndarray

    def __post_init__(self):
        freq = checks.real_array("frequency", self.freq)
        checks.increasing_grid("frequency", freq)
        object.__setattr__(self, "freq", freq)
        for name in ("s11", "s21", "s12", "s22"):
            arr = checks.complex_array(name, getattr(self, name))
            if len(arr) != len(freq):
                raise MeasureError(f"{name}: {len(arr)} values for {len(freq)} frequencies")
            object.__setattr__(self, name, arr)


def db(x):
    return 20 * np.log10(np.abs(x))


def sparams_from_port_voltages(freq, v1_fwd, v2_fwd, v1_rev, v2_rev, emf=1.0):
    """S-parameters of a 2-port between 50 ohm ports from two AC runs: forward, port 1
    driven by the EMF through 50 ohm and port 2 loaded by 50 ohm; reverse, the other
    way round. The v arguments are complex node voltages at the ports."""
    emf = checks.real_number("emf", emf)
    if emf == 0:
        raise MeasureError("emf must not be zero")
    v1f, v2f, v1r, v2r = (checks.complex_array(n, v) / emf for n, v in
                          (("v1_fwd", v1_fwd), ("v2_fwd", v2_fwd),
                           ("v1_rev", v1_rev), ("v2_rev", v2_rev)))
    return SParams(freq=freq, s11=2 * v1f - 1, s21=2 * v2f, s12=2 * v1r, s22=2 * v2r - 1)


def s21_db_at(sp, f_hz):
    return float(db(sp.s21[checks.index_at(sp.freq, f_hz)]))


def s11_db_worst(sp, f_lo, f_hi):
    return float(np.max(db(sp.s11[checks.band_indices(sp.freq, f_lo, f_hi)])))


def delta(sp):
    return sp.s11 * sp.s22 - sp.s12 * sp.s21


def rollett_k(sp):
    """K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|). A unilateral point
    (S12 S21 = 0) takes the sign of the limit: +inf when the numerator is positive,
    -inf otherwise (an input or output reflection of 1 or more)."""
    num = 1 - np.abs(sp.s11) ** 2 - np.abs(sp.s22) ** 2 + np.abs(delta(sp)) ** 2
    den = 2 * np.abs(sp.s12 * sp.s21)
    k = np.where(num > 0, np.inf, -np.inf)
    nonzero = den > 0
    k[nonzero] = num[nonzero] / den[nonzero]
    return k


def k_min(sp, f_lo, f_hi):
    return float(np.min(rollett_k(sp)[checks.band_indices(sp.freq, f_lo, f_hi)]))


def delta_max(sp, f_lo, f_hi):
    return float(np.max(np.abs(delta(sp))[checks.band_indices(sp.freq, f_lo, f_hi)]))


def supply_rejection_db(signal_freq, signal_out, supply_freq, supply_out, supply_in, f_lo, f_hi):
    """Least over the band of S21 (twice the output for a unit EMF) less the gain
    from the package supply to the output."""
    checks.same_grid("signal frequency", signal_freq, "supply frequency", supply_freq)
    rejection = db(2 * np.asarray(signal_out)) - db(np.asarray(supply_out) / np.asarray(supply_in))
    return float(np.min(rejection[checks.band_indices(signal_freq, f_lo, f_hi)]))
