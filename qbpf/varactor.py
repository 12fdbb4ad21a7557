"""Figures of a varactor bank from its admittance at one frequency, swept over V_tune."""

import math
from dataclasses import dataclass

import numpy as np


class VaractorError(ValueError):
    """The sweep can't give the figure asked for."""


@dataclass(frozen=True)
class BankFigures:
    c_min: float
    c_max: float
    tune: float
    c_set: float
    g_set: float
    q_set: float
    g_peak: float
    tune_peak: float


def rising_crossing(x, y, target):
    """The first x at which y rises through ``target``, interpolated linearly.

    A curve that starts at or above the target, or never reaches it, has no crossing.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape or not np.all(np.diff(x) > 0):
        raise VaractorError("the sweep needs two or more rising points with one value each")
    if not np.all(np.isfinite(y)):
        raise VaractorError("the sweep holds values that are not finite")
    if y[0] >= target:
        raise VaractorError(f"the curve starts at {y[0]:.4g}, at or above {target:.4g}")
    above = np.nonzero(y >= target)[0]
    if above.size == 0:
        raise VaractorError(f"the curve never reaches {target:.4g} (its top is {y.max():.4g})")
    index = above[0]
    fraction = (target - y[index - 1]) / (y[index] - y[index - 1])
    return float(x[index - 1] + fraction * (x[index] - x[index - 1]))


def matched_count(unit, reference, multiple=1):
    """The finger count, a multiple of ``multiple``, whose total comes nearest to ``reference``."""
    if not unit > 0 or not reference > 0:
        raise VaractorError(f"a count needs positive values, not {unit:.4g} and {reference:.4g}")
    return max(multiple, multiple * round(reference / (unit * multiple)))


def bank_figures(tune, admittance, freq_hz, target, control):
    """Range, setting and peak loss of a bank from its admittance per half against V_tune.

    The setting is the V_tune where the capacitance rises through ``target``; ``control`` is the
    (low, high) span of V_tune over which the peak conductance is taken.
    """
    tune = np.asarray(tune, dtype=float)
    admittance = np.asarray(admittance)
    if not np.iscomplexobj(admittance):
        raise VaractorError("the admittance must be complex")
    capacitance = admittance.imag / (2 * math.pi * freq_hz)
    conductance = admittance.real
    setting = rising_crossing(tune, capacitance, target)
    g_set = float(np.interp(setting, tune, conductance))
    if not g_set > 0:
        raise VaractorError(f"conductance {g_set:.4g} at the setting is not a loss")
    span = (tune >= control[0] - 1e-9) & (tune <= control[1] + 1e-9)
    if not span.any():
        raise VaractorError(f"no point of the sweep lies in the span {control}")
    peak = int(np.argmax(np.where(span, conductance, -np.inf)))
    return BankFigures(
        c_min=float(capacitance[0]),
        c_max=float(capacitance[-1]),
        tune=setting,
        c_set=float(target),
        g_set=g_set,
        q_set=2 * math.pi * freq_hz * target / g_set,
        g_peak=float(conductance[peak]),
        tune_peak=float(tune[peak]),
    )
