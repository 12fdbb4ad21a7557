"""Fits of the resonator model's parameters to the block benches' curves."""

import math
from dataclasses import dataclass

import numpy as np

MIN_POINTS = 8
SCAN_POINTS = 60
REFINE_STEPS = 60
GOLDEN = (math.sqrt(5.0) - 1.0) / 2.0

# the pair's shapes, as the model's integer parameter numbers them
SHAPES = ("tanh", "square")


class FitError(ValueError):
    """The curve can't be fitted: too few points, non-finite values, or no usable minimum."""


@dataclass(frozen=True)
class PolynomialFit:
    """y = sum of coefficients[k] (x - centre)^powers[k]."""

    centre: float
    powers: tuple
    coefficients: tuple
    rms_rel: float

    def value(self, x):
        d = np.asarray(x, dtype=float) - self.centre
        return sum(c * d ** n for n, c in zip(self.powers, self.coefficients))

    def coefficient(self, power):
        return self.coefficients[self.powers.index(power)] if power in self.powers else 0.0


@dataclass(frozen=True)
class PairFit:
    """Differential pair current i_d(v) = -i_pair_max f(v / v_pair) of the named shape."""

    shape: str
    i_pair_max: float
    v_pair: float
    rms_rel: float

    @property
    def shape_number(self):
        return SHAPES.index(self.shape)

    @property
    def conductance(self):
        """Small-signal differential conductance, negative for a cross-coupled pair."""
        return -self.i_pair_max / self.v_pair

    @property
    def conductance_curvature(self):
        """Coefficient of v^2 in the small-signal conductance; f(x) = x - k x^3 gives 3 k i_pair_max / v_pair^3."""
        cubic = {"tanh": 1.0 / 3.0, "square": 1.0 / 8.0}[self.shape]
        return 3.0 * cubic * self.i_pair_max / self.v_pair ** 3


@dataclass(frozen=True)
class FollowerFit:
    """v_out = a_dc v_f tanh(v / v_f), the DC transfer."""

    a_dc: float
    v_f: float
    rms_rel: float


@dataclass(frozen=True)
class TankFit:
    """Parallel G, C, L of a tank from its admittance near f0."""

    g: float
    c: float
    l: float
    f_centre: float
    rms_rel: float

    @property
    def f0(self):
        return 1.0 / (2.0 * math.pi * math.sqrt(self.l * self.c))


def _curve(name, x, y, dtype=float):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=dtype)
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError(f"{name}: {x.shape} abscissae against {y.shape} values")
    if x.size < MIN_POINTS:
        raise FitError(f"{name}: {x.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{name}: the curve holds values that are not finite")
    if np.any(np.diff(x) <= 0.0):
        raise FitError(f"{name}: the abscissae do not rise")
    return x, y


def _minimise(cost, low, high, log=False):
    """Scan [low, high], then a golden-section search in the best cell. Returns (x, cost)."""
    grid = np.geomspace(low, high, SCAN_POINTS) if log else np.linspace(low, high, SCAN_POINTS)
    costs = [cost(x) for x in grid]
    best = int(np.nanargmin(costs))
    left = grid[max(best - 1, 0)]
    right = grid[min(best + 1, grid.size - 1)]
    a, b = left, right
    c = b - GOLDEN * (b - a)
    d = a + GOLDEN * (b - a)
    for _ in range(REFINE_STEPS):
        if cost(c) < cost(d):
            b = d
        else:
            a = c
        c = b - GOLDEN * (b - a)
        d = a + GOLDEN * (b - a)
    x = 0.5 * (a + b)
    value = cost(x)
    if not math.isfinite(value):
        raise FitError("the fit found no finite minimum")
    return x, value


def _linear(basis, y):
    """Least-squares coefficients of y on the columns of ``basis``, and the residual's rms."""
    coefficients, _, _, _ = np.linalg.lstsq(basis, y, rcond=None)
    residual = y - basis @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def fit_polynomial(x, y, powers, centre=0.0):
    """Least squares of y on the given powers of (x - centre); rms relative to the largest |y|."""
    x, y = _curve("polynomial", x, y)
    powers = tuple(int(n) for n in powers)
    if not powers or len(set(powers)) != len(powers) or min(powers) < 0:
        raise FitError(f"polynomial: powers {powers} must be distinct and not negative")
    if x.size < 2 * len(powers):
        raise FitError(f"polynomial: {x.size} points for {len(powers)} coefficients")
    scale = float(np.max(np.abs(y)))
    if scale == 0.0:
        raise FitError("polynomial: the curve is zero everywhere")

    # powers of a unit-range variable keep the columns comparable
    span = float(np.max(np.abs(x - centre)))
    d = (x - centre) / span
    coefficients, rms = _linear(np.column_stack([d ** n for n in powers]), y / scale)
    coefficients = tuple(float(c * scale / span ** n) for n, c in zip(powers, coefficients))
    return PolynomialFit(centre=float(centre), powers=powers, coefficients=coefficients, rms_rel=rms)


def pair_shape(shape, x):
    """Odd, saturating, with unit slope at zero."""
    x = np.asarray(x, dtype=float)
    if shape == "tanh":
        return np.tanh(x)
    if shape == "square":
        limit = math.sqrt(2.0)
        inside = np.abs(x) < limit
        core = x * np.sqrt(np.clip(1.0 - 0.25 * x * x, 0.0, None))
        return np.where(inside, core, np.sign(x))
    raise FitError(f"unknown pair shape {shape!r}")


def fit_pair(v, i_diff):
    """The pair's differential DC transfer: the shape that fits best, its i_pair_max and v_pair."""
    v, i_diff = _curve("pair transfer", v, i_diff)
    scale = float(np.max(np.abs(i_diff)))
    if scale == 0.0:
        raise FitError("pair transfer: the current is zero everywhere")
    span = float(np.max(np.abs(v)))

    fits = []
    for shape in SHAPES:
        def solve(v_pair, shape=shape):
            basis = -pair_shape(shape, v / v_pair)[:, None]
            return _linear(basis, i_diff / scale)

        v_pair, rms = _minimise(lambda vp: solve(vp)[1], span / 100.0, 10.0 * span, log=True)
        (amplitude,), rms = solve(v_pair)
        fits.append(PairFit(shape=shape, i_pair_max=amplitude * scale, v_pair=v_pair, rms_rel=rms))
    best = min(fits, key=lambda fit: fit.rms_rel)
    if best.i_pair_max <= 0.0:
        raise FitError("pair transfer: the fitted current has the sign of a positive conductance")
    return best


def fit_follower(v_in, v_out):
    """a_dc and v_f of v_out = a_dc v_f tanh(v_in / v_f)."""
    v_in, v_out = _curve("follower transfer", v_in, v_out)
    scale = float(np.max(np.abs(v_out)))
    if scale == 0.0:
        raise FitError("follower transfer: the output is zero everywhere")
    span = float(np.max(np.abs(v_in)))

    def solve(v_f):
        basis = (v_f * np.tanh(v_in / v_f))[:, None]
        return _linear(basis, v_out / scale)

    v_f, _ = _minimise(lambda vf: solve(vf)[1], span / 20.0, 1000.0 * span, log=True)
    (gain,), rms = solve(v_f)
    if gain <= 0.0:
        raise FitError("follower transfer: the gain is not positive")
    return FollowerFit(a_dc=gain * scale, v_f=v_f, rms_rel=rms)


def fit_tank(freq, admittance, f_centre, half_band):
    """G at ``f_centre`` and C, L from Im Y = w C - 1 / (w L) within ``half_band`` of it."""
    freq, admittance = _curve("tank admittance", freq, admittance, dtype=complex)
    inside = np.abs(freq - f_centre) <= half_band
    if np.count_nonzero(inside) < MIN_POINTS:
        raise FitError(f"tank admittance: fewer than {MIN_POINTS} points within the band")
    ratio = freq[inside] / f_centre
    susceptance = admittance.imag[inside]
    scale = float(np.max(np.abs(susceptance)))
    (c_term, l_term), rms = _linear(np.column_stack([ratio, -1.0 / ratio]), susceptance / scale)
    omega = 2.0 * math.pi * f_centre
    c = c_term * scale / omega
    inverse_l = l_term * scale * omega
    if c <= 0.0 or inverse_l <= 0.0:
        raise FitError("tank admittance: the fitted C or L is not positive")
    g = float(np.interp(f_centre, freq, admittance.real))
    return TankFit(g=g, c=float(c), l=float(1.0 / inverse_l), f_centre=f_centre, rms_rel=rms)
