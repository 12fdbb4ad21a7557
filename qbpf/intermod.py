"""Third-order intermodulation of a two-tone run: worst side, slope between levels, IIP3."""

import math
from dataclasses import dataclass

CUBIC_SLOPE = 3.0
SLOPE_TOLERANCE = 0.5


@dataclass(frozen=True)
class TwoTone:
    """Output amplitudes in volts peak of one two-tone run, tones f1 < f2, at ``input_dbm`` per tone."""

    input_dbm: float
    fundamental_low: float
    fundamental_high: float
    im3_low: float
    im3_high: float


@dataclass(frozen=True)
class Intercept:
    fundamental_dbv: float
    im3_low_dbv: float
    im3_high_dbv: float
    im3_dbv: float
    worst_side: str
    iip3_dbm: float


def _finite(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    return float(value)


def dbv(name, amplitude):
    """Amplitude in dB relative to 1 V; a tone that is zero, negative or not finite fails."""
    amplitude = _finite(name, amplitude)
    if amplitude <= 0.0:
        raise ValueError(f"{name} amplitude {amplitude!r} V is not positive")
    return 20.0 * math.log10(amplitude)


def source_emf(dbm, source_ohm):
    """Peak open-circuit voltage of a source that makes ``dbm`` available into its own resistance."""
    dbm = _finite("tone level", dbm)
    return math.sqrt(8.0 * source_ohm * 10.0 ** (dbm / 10.0) * 1e-3)


def im3_frequencies(f1, f2):
    """The third-order products ``(2 f1 - f2, 2 f2 - f1)``, for tones f1 < f2."""
    if not 0.0 < f1 < f2:
        raise ValueError(f"tones {f1!r} and {f2!r} Hz must be positive and ascending")
    return 2.0 * f1 - f2, 2.0 * f2 - f1


def worst_side(im3_low_dbv, im3_high_dbv):
    """The larger IM3 product and its side, ``"low"`` for 2 f1 - f2 and ``"high"`` for 2 f2 - f1."""
    low = _finite("lower IM3", im3_low_dbv)
    high = _finite("upper IM3", im3_high_dbv)
    if high > low:
        return high, "high"
    return low, "low"


def iip3_dbm(input_dbm, fundamental_dbv, im3_dbv):
    """Input-referred intercept extrapolated from one level on a 3:1 slope."""
    input_dbm = _finite("input level", input_dbm)
    fundamental_dbv = _finite("fundamental", fundamental_dbv)
    im3_dbv = _finite("IM3", im3_dbv)
    if im3_dbv >= fundamental_dbv:
        raise ValueError(
            f"IM3 at {im3_dbv:.2f} dBV is not below the fundamental at {fundamental_dbv:.2f} dBV"
        )
    return input_dbm + (fundamental_dbv - im3_dbv) / 2.0


def intercept(run):
    """Figures of one two-tone run, the fundamental taken as the mean of both tones in dB."""
    fundamental = (dbv("fundamental at f1", run.fundamental_low)
                   + dbv("fundamental at f2", run.fundamental_high)) / 2.0
    low = dbv("IM3 at 2 f1 - f2", run.im3_low)
    high = dbv("IM3 at 2 f2 - f1", run.im3_high)
    worst, side = worst_side(low, high)
    return Intercept(
        fundamental_dbv=fundamental,
        im3_low_dbv=low,
        im3_high_dbv=high,
        im3_dbv=worst,
        worst_side=side,
        iip3_dbm=iip3_dbm(run.input_dbm, fundamental, worst),
    )


def im3_slope(low_dbm, low_im3_dbv, high_dbm, high_im3_dbv):
    """IM3 growth in dB per dB of input between two levels."""
    low_dbm = _finite("lower input level", low_dbm)
    high_dbm = _finite("upper input level", high_dbm)
    low_im3_dbv = _finite("IM3 at the lower level", low_im3_dbv)
    high_im3_dbv = _finite("IM3 at the upper level", high_im3_dbv)
    if not high_dbm - low_dbm >= 1.0:
        raise ValueError(f"levels {low_dbm} and {high_dbm} dBm must rise by at least 1 dB")
    return (high_im3_dbv - low_im3_dbv) / (high_dbm - low_dbm)


def slope_off(slope, tolerance=SLOPE_TOLERANCE):
    """True when the slope is too far from 3 for the intercept to be a cubic extrapolation."""
    return not abs(_finite("IM3 slope", slope) - CUBIC_SLOPE) <= tolerance
