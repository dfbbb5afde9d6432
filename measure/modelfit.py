"""Fits of the LNA model's tanks and cubic terms."""

import math
from dataclasses import dataclass

import numpy as np

from . import checks
from .bench import CODES, F_CENTER
from .errors import MeasureError

WINDOW_DB = 3.0
MIN_POINTS = 5
MAX_TANK_RESIDUAL_DB = 0.5
MAX_STAGE2_RESIDUAL_DB = 1.0
MAX_TILT = 3.0
MAX_CUBIC_RESIDUAL_DB = 0.2
Q_RANGE = (1.0, 100.0)
# The shunt takes the interstage tank's Q near 1 in low gain, and under it at ff_cold.
LOW_GAIN_Q_RANGE = (0.5, 100.0)
K_RANGE = (1e-3, 1e3)
MIN_CUBIC_LEVELS = 3
MIN_TRIM_STEP = 0.002
COMPRESSION_DB = 1.0
MIN_LOW_GAIN_STEP_DB = 3.0
MAX_TONE_MISMATCH_DB = 1.0
MAX_ITERATIONS = 200


@dataclass(frozen=True)
class Tank:
    k: float
    f0: float
    q: float
    residual_db: float
    points: int


@dataclass(frozen=True)
class Stage2:
    k: float
    q: float
    k_tilt: float
    q_tilt: float
    f0: tuple
    residual_db: float
    points: int


@dataclass(frozen=True)
class Cubic:
    g0: float
    c3: float
    residual_db: float


def tank_db(freq, k, f0, q):
    detune = freq / f0 - f0 / freq
    return 20 * np.log10(k) - 10 * np.log10(1 + (q * detune) ** 2)


def levenberg_marquardt(residuals, start, what):
    """Least squares on a few smooth parameters with a central-difference Jacobian."""
    p = np.array(start, dtype=float)
    r = residuals(p)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(MAX_ITERATIONS):
        # take the Jacobian by central differences
        jacobian = np.empty((r.size, p.size))
        for j in range(p.size):
            step = 1e-6 * max(1.0, abs(p[j]))
            up, down = p.copy(), p.copy()
            up[j] += step
            down[j] -= step
            jacobian[:, j] = (residuals(up) - residuals(down)) / (2 * step)
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r

        # raise the damping until the cost falls
        while True:
            scaled = normal + damping * np.diag(np.diag(normal) + 1e-12)
            try:
                delta = -np.linalg.solve(scaled, gradient)
            except np.linalg.LinAlgError:
                raise MeasureError(f"{what}: singular fit") from None
            trial = p + delta
            r_trial = residuals(trial)
            cost_trial = float(r_trial @ r_trial)
            if np.isfinite(cost_trial) and cost_trial <= cost:
                break
            damping *= 10
            if damping > 1e12:
                return p
        p, r = trial, r_trial
        damping = max(damping / 10, 1e-9)
        if cost - cost_trial <= 1e-12 * max(cost, 1e-30) or np.max(np.abs(delta)) < 1e-10:
            return p
        cost = cost_trial
    raise MeasureError(f"{what}: the fit did not converge in {MAX_ITERATIONS} iterations")


def peak_window(freq, magnitude_db, what):
    """Contiguous points within WINDOW_DB of the peak; the peak must lie inside the sweep."""
    top = int(np.argmax(magnitude_db))
    if top == 0 or top == freq.size - 1:
        raise MeasureError(f"{what}: the peak is at the sweep's edge ({freq[top]:.6g} Hz), "
                           f"so the sweep does not bracket the resonance")
    floor = magnitude_db[top] - WINDOW_DB
    low = top
    while low > 0 and magnitude_db[low - 1] >= floor:
        low -= 1
    high = top
    while high < freq.size - 1 and magnitude_db[high + 1] >= floor:
        high += 1
    if high - low + 1 < MIN_POINTS:
        raise MeasureError(f"{what}: {high - low + 1} points within {WINDOW_DB:g} dB of the "
                           f"peak, need at least {MIN_POINTS}")
    return np.arange(low, high + 1)


def sweep(freq, h, what):
    freq = checks.real_array(f"{what} frequency", freq, min_len=MIN_POINTS)
    h = checks.complex_array(what, h, min_len=MIN_POINTS)
    checks.same_length(frequency=freq, response=h)
    checks.increasing_grid(f"{what} frequency", freq)
    if freq[0] <= 0:
        raise MeasureError(f"{what}: frequencies must be positive, got {freq[0]:.6g} Hz")
    magnitude = np.abs(h)
    if np.any(magnitude <= 0):
        raise MeasureError(f"{what}: the response is zero at {freq[np.argmin(magnitude)]:.6g} Hz")
    return freq, 20 * np.log10(magnitude)


def linear_start(freq, magnitude_db):
    """Start from 1/|h|^2 = a + b f^2 + c / f^2, which is linear in a, b and c."""
    inverse = 10 ** (-magnitude_db / 10)
    basis = np.column_stack([np.ones_like(freq), (freq / freq.mean()) ** 2,
                             (freq.mean() / freq) ** 2])
    (a, b, c), *_ = np.linalg.lstsq(basis, inverse, rcond=None)
    if b > 0 and c > 0:
        f0 = freq.mean() * (c / b) ** 0.25
        q_over_k2 = math.sqrt(b * c)
        k = (a + 2 * q_over_k2) ** -0.5 if a + 2 * q_over_k2 > 0 else 0.0
        if k > 0:
            q = math.sqrt(q_over_k2) * k
            if q > 0:
                return k, f0, q
    top = int(np.argmax(magnitude_db))
    return 10 ** (magnitude_db[top] / 20), freq[top], 5.0


def check_tank(what, k, f0, q, freq, residual_db, max_residual_db, q_range=Q_RANGE):
    if not K_RANGE[0] <= k <= K_RANGE[1]:
        raise MeasureError(f"{what}: k = {k:.4g} outside {K_RANGE[0]:g}..{K_RANGE[1]:g}")
    if not q_range[0] <= q <= q_range[1]:
        raise MeasureError(f"{what}: q = {q:.4g} outside {q_range[0]:g}..{q_range[1]:g}")
    if not freq[0] < f0 < freq[-1]:
        raise MeasureError(f"{what}: f0 = {f0:.6g} Hz outside the sweep "
                           f"{freq[0]:.6g}..{freq[-1]:.6g} Hz")
    if residual_db > max_residual_db:
        raise MeasureError(f"{what}: the tank fit misses by {residual_db:.3g} dB, "
                           f"more than {max_residual_db:g} dB")


def fit_tank(freq, h, max_residual_db=MAX_TANK_RESIDUAL_DB, what="tank", q_range=Q_RANGE):
    freq, magnitude_db = sweep(freq, h, what)
    keep = peak_window(freq, magnitude_db, what)
    f, m = freq[keep], magnitude_db[keep]

    # fit in dB from the linear start
    k, f0, q = linear_start(f, m)
    start = [math.log(k), math.log(f0 / f.mean()), math.log(q)]

    def residuals(p):
        return tank_db(f, math.exp(p[0]), f.mean() * math.exp(p[1]), math.exp(p[2])) - m

    p = levenberg_marquardt(residuals, start, what)
    k, f0, q = math.exp(p[0]), f.mean() * math.exp(p[1]), math.exp(p[2])
    residual = float(np.max(np.abs(residuals(p))))
    check_tank(what, k, f0, q, freq, residual, max_residual_db, q_range)
    return Tank(k=float(k), f0=float(f0), q=float(q), residual_db=residual, points=int(keep.size))


def stage2_tank(k2, q2, k2_tilt, q2_tilt, f0):
    """Gain, centre and Q of the load tank at one code. k2 and q2 hold at
    2.44 GHz and follow the code's centre as powers of f0 / 2.44 GHz."""
    ratio = f0 / F_CENTER
    return k2 * ratio ** k2_tilt, f0, q2 * ratio ** q2_tilt


def fit_stage2(freq, h_by_code, max_residual_db=MAX_STAGE2_RESIDUAL_DB):
    if h_by_code is None or len(h_by_code) != len(CODES):
        count = 0 if h_by_code is None else len(h_by_code)
        raise MeasureError(f"stage 2: {count} responses, need one for each of the "
                           f"{len(CODES)} codes")

    # fit one tank a code for the start
    windows, singles = [], []
    for code, h in zip(CODES, h_by_code):
        what = f"stage 2 code {code}"
        grid, magnitude_db = sweep(freq, h, what)
        keep = peak_window(grid, magnitude_db, what)
        windows.append((grid[keep], magnitude_db[keep]))
        singles.append(fit_tank(grid, h, max_residual_db=math.inf, what=what))
    check_trim_order([tank.f0 for tank in singles], "stage 2 single fits")

    # start the tilts from straight lines through the single fits
    scale = float(np.mean(grid))
    x = np.log(np.array([t.f0 for t in singles]) / F_CENTER)
    k_tilt, log_k = np.polyfit(x, np.log([t.k for t in singles]), 1)
    q_tilt, log_q = np.polyfit(x, np.log([t.q for t in singles]), 1)
    start = [log_k, log_q, k_tilt, q_tilt] + [math.log(t.f0 / scale) for t in singles]

    # fit every code at once, gain, Q and their tilts shared
    def tanks(p):
        return [stage2_tank(math.exp(p[0]), math.exp(p[1]), p[2], p[3], scale * math.exp(x))
                for x in p[4:]]

    def residuals(p):
        return np.concatenate([tank_db(f, *tank) - m
                               for tank, (f, m) in zip(tanks(p), windows)])

    p = levenberg_marquardt(residuals, start, "stage 2 joint fit")
    k, q, k_tilt, q_tilt = math.exp(p[0]), math.exp(p[1]), float(p[2]), float(p[3])
    f0 = tuple(float(scale * math.exp(x)) for x in p[4:])
    residual = float(np.max(np.abs(residuals(p))))
    for code, (k_code, centre, q_code) in enumerate(tanks(p)):
        check_tank(f"stage 2 code {code}", k_code, centre, q_code, grid, 0.0, math.inf)
    for name, tilt in (("gain", k_tilt), ("Q", q_tilt)):
        if abs(tilt) > MAX_TILT:
            raise MeasureError(f"stage 2: the {name} tilt {tilt:.3g} is beyond +-{MAX_TILT:g}, "
                               f"more than a tank with a fixed inductor and a frequency-dependent "
                               f"match can give")
    if residual > max_residual_db:
        raise MeasureError(f"stage 2: the joint fit misses by {residual:.3g} dB, "
                           f"more than {max_residual_db:g} dB")
    check_trim_order(f0, "stage 2")
    return Stage2(k=float(k), q=float(q), k_tilt=k_tilt, q_tilt=q_tilt, f0=f0,
                  residual_db=residual, points=sum(f.size for f, _ in windows))


def check_trim_order(f0, what):
    """More trim capacitance must lower the centre. A response whose centre barely
    moves with code is stage 1's, given in stage 2's place."""
    for code in range(1, len(f0)):
        if f0[code] > f0[code - 1] * (1 - MIN_TRIM_STEP):
            raise MeasureError(
                f"{what}: code {code} centres at {f0[code]:.6g} Hz against {f0[code - 1]:.6g} Hz "
                f"at code {code - 1}; each code must lower the centre by at least "
                f"{100 * MIN_TRIM_STEP:g}% (codes out of order, or the stages swapped?)")


def fit_cubic(level_in, level_out, max_residual_db=MAX_CUBIC_RESIDUAL_DB):
    level_in = checks.real_array("input levels", level_in, min_len=MIN_CUBIC_LEVELS)
    level_out = checks.real_array("output levels", level_out, min_len=MIN_CUBIC_LEVELS)
    checks.same_length(input_levels=level_in, output_levels=level_out)
    if np.any(level_in <= 0) or np.any(level_out <= 0):
        raise MeasureError("levels must be positive peak volts")
    order = np.argsort(level_in)
    level_in, level_out = level_in[order], level_out[order]
    if np.any(np.diff(level_in) <= 0):
        raise MeasureError("input levels repeat")

    # solve for g0 and g0 c3, which enter linearly
    gain = level_out / level_in
    basis = np.column_stack([np.ones_like(level_in), 0.75 * level_in ** 2])
    (g0, slope), *_ = np.linalg.lstsq(basis, gain, rcond=None)
    if g0 <= 0:
        raise MeasureError(f"cubic fit: small-signal gain {g0:.4g} is not positive")
    c3 = slope / g0
    model = g0 * (1 + 0.75 * c3 * level_in ** 2)
    if np.any(model <= 0):
        raise MeasureError(f"cubic fit: c3 = {c3:.4g} 1/V^2 drives the gain through zero "
                           f"within the levels given")
    residual = float(np.max(np.abs(20 * np.log10(model / gain))))

    # refuse levels that start beyond 1 dB of compression or expansion
    if c3 != 0:
        edge = 10 ** (math.copysign(COMPRESSION_DB, c3) / 20) - 1
        level_1db = math.sqrt(edge / (0.75 * c3))
        if level_1db < level_in[0]:
            raise MeasureError(
                f"cubic fit: c3 = {c3:.4g} 1/V^2 moves the gain by {COMPRESSION_DB:g} dB at "
                f"{level_1db:.4g} V, below the smallest level {level_in[0]:.4g} V")
    if residual > max_residual_db:
        raise MeasureError(f"cubic fit misses by {residual:.3g} dB, more than {max_residual_db:g} dB")
    return Cubic(g0=float(g0), c3=float(c3), residual_db=residual)


def fit_low_gain(freq, d1, level_in, level_d1, high_gain):
    """Stage 1 with the low-gain shunt on d1, from its own sweep of d1 and its own
    tone levels at d1 at 2.44 GHz."""
    # The shunt's series MIM makes the tank fit looser than at full gain, so its
    # residual is printed for a row to judge instead of stopping the bench.
    tank = fit_tank(freq, d1, max_residual_db=math.inf, what="low-gain stage 1 (EMF to d1)",
                    q_range=LOW_GAIN_Q_RANGE)
    cubic = fit_cubic(level_in, level_d1)

    # refuse a sweep in which the shunt stayed off
    step_db = 20 * math.log10(high_gain.k / tank.k)
    if step_db < MIN_LOW_GAIN_STEP_DB:
        raise MeasureError(f"low-gain stage 1: k1 {tank.k:.4g} is {step_db:.3g} dB under the "
                           f"high-gain {high_gain.k:.4g}, less than {MIN_LOW_GAIN_STEP_DB:g} dB, "
                           f"so the shunt was not switched in")

    # The tones are checked against the same sweep at 2.44 GHz and not against
    # the high-gain tones, because a d1 tank pulled far from 2.44 GHz leaves
    # little step there between the modes.
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= F_CENTER <= freq[-1]:
        raise MeasureError(f"low-gain stage 1: the sweep {freq[0]:.6g}..{freq[-1]:.6g} Hz "
                           f"misses {F_CENTER:.6g} Hz")
    swept = float(np.interp(F_CENTER, freq, np.abs(d1)))
    mismatch_db = 20 * math.log10(cubic.g0 / swept)
    if abs(mismatch_db) > MAX_TONE_MISMATCH_DB:
        raise MeasureError(f"low-gain stage 1: the tone gain {cubic.g0:.4g} differs from the "
                           f"sweep's {swept:.4g} at 2.44 GHz by {mismatch_db:.3g} dB, more than "
                           f"{MAX_TONE_MISMATCH_DB:g} dB, so the shunt was not switched in for "
                           f"both runs")
    return tank, cubic


def peak_db(freq, s21):
    """Peak of |S21| in dB, from a parabola through the top three points."""
    freq, magnitude_db = sweep(freq, s21, "S21")
    top = int(np.argmax(magnitude_db))
    if top == 0 or top == freq.size - 1:
        raise MeasureError(f"S21: the peak is at the sweep's edge ({freq[top]:.6g} Hz)")
    x = freq[top - 1:top + 2] - freq[top]
    y = magnitude_db[top - 1:top + 2]
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return float(y[1])
    return float(max(c - b * b / (4 * a), y[1]))


def model_parameters(stage1, cubic1, stage2, cubic2, code, stage1_lg, cubic1_lg):
    """Parameters of lna_model at one trim code, with stage 1 of both gain modes."""
    if code not in CODES:
        raise MeasureError(f"code {code} outside 0..{len(CODES) - 1}")
    params = {"k1": stage1.k, "f01": stage1.f0, "q1": stage1.q, "c31": cubic1.c3,
              "k1_lg": stage1_lg.k, "f01_lg": stage1_lg.f0, "q1_lg": stage1_lg.q,
              "c31_lg": cubic1_lg.c3,
              "k2": stage2.k, "q2": stage2.q, "k2_tilt": stage2.k_tilt, "q2_tilt": stage2.q_tilt,
              "c32": cubic2.c3, "code": int(code)}
    params.update({f"f02_{index}": centre for index, centre in enumerate(stage2.f0)})
    return params
