"""Tone amplitudes from transient waveforms on ngspice's non-uniform time grid."""

import math

import numpy as np

SAMPLES_PER_PERIOD = 64

# Window lengths within this many periods of a whole number count as whole,
# so that float rounding does not drop the last period.
PERIOD_SLACK = 1e-6


def as_waveform(t, v):
    """Check a transient waveform and return it as float arrays."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and voltage must be 1-D arrays of one length")
    if np.any(np.diff(t) < 0.0):
        raise ValueError("time must not decrease")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError("waveform holds NaN or infinity")
    return t, v


def resample_periods(t, v, f, t_start, periods, samples_per_period):
    """Interpolate onto a uniform grid over whole periods of ``f``, end point left out."""
    if t_start < t[0] or t_start + periods / f > t[-1] + PERIOD_SLACK / f:
        raise ValueError(
            f"window {t_start:.6g} to {t_start + periods / f:.6g} s is not inside the waveform"
        )
    count = periods * samples_per_period
    grid = t_start + np.arange(count) / (f * samples_per_period)
    return grid, np.interp(grid, t, v)


def whole_periods(t_start, t_stop, f):
    """Number of whole periods of ``f`` between ``t_start`` and ``t_stop``."""
    return int(math.floor((t_stop - t_start) * f + PERIOD_SLACK))


def tone_amplitude(t, v, f, periods_window):
    """Peak amplitude in volts of the tone at ``f`` in a transient waveform.

    ``periods_window`` is ``(t_start, t_stop)``. We shrink it to the longest
    whole number of periods of ``f`` starting at ``t_start``, interpolate the
    waveform linearly onto a uniform grid over that span and take a single
    DFT bin at ``f``. Other tones leak into the bin unless the window also
    holds whole periods of them, which ``common_window`` arranges.
    """
    t, v = as_waveform(t, v)
    t_start, t_stop = periods_window
    periods = whole_periods(t_start, t_stop, f)
    if periods < 1:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s holds no whole period of {f:.6g} Hz")

    grid, samples = resample_periods(t, v, f, t_start, periods, SAMPLES_PER_PERIOD)
    rotation = np.exp(-2j * np.pi * f * (grid - t_start))
    return float(2.0 * abs(np.mean(samples * rotation)))


def common_window(t_start, t_stop, freqs):
    """Longest window ``(t_start, t_end)`` with ``t_end <= t_stop`` holding whole periods of every tone.

    Tones must sit on a whole-hertz grid. Their common period is one over the
    greatest common divisor, 10 ns for 3.6 GHz and 3.1 GHz.
    """
    hertz = []
    for f in freqs:
        rounded = round(f)
        if rounded <= 0 or abs(f - rounded) > 1e-6:
            raise ValueError(f"tone {f!r} Hz is not a positive whole number of hertz")
        hertz.append(int(rounded))
    if not hertz:
        raise ValueError("no tones given")

    common_hz = math.gcd(*hertz)
    periods = whole_periods(t_start, t_stop, common_hz)
    if periods < 1:
        raise ValueError(
            f"window {t_start:.6g} to {t_stop:.6g} s is shorter than the common period {1.0 / common_hz:.6g} s"
        )
    return t_start, t_start + periods / common_hz
