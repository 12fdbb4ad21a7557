"""Figures of a complex transfer function sampled on an ascending frequency grid."""

from dataclasses import dataclass

import numpy as np
import skrf

# Half power, so that a second-order section gives exactly w0/Q.
HALF_POWER_DB = 10.0 * np.log10(2.0)


@dataclass(frozen=True)
class AcFigures:
    f0_hz: float
    bw_hz: float
    gain_db: float
    reject_db: float
    stable: bool


def _grid(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise ValueError("frequency and response must be 1-D arrays of one length")
    if freq.size < 3:
        raise ValueError("need at least three frequency points")
    if not np.all(np.diff(freq) > 0):
        raise ValueError("frequency grid must be strictly ascending")
    return freq, values


def _db(h):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(h))


def _peak_index(freq, h):
    index = int(np.argmax(np.abs(h)))
    if index == 0 or index == freq.size - 1:
        raise ValueError(f"|H| peaks at the edge of the grid ({freq[index]:.6g} Hz)")
    return index


def peak(freq, h):
    """Return ``(f0_hz, gain_db)`` from a parabola in dB through the sample maximum and its neighbours."""
    freq, h = _grid(freq, h)
    index = _peak_index(freq, h)

    # fit around the sample maximum, offsets scaled for conditioning
    centre = freq[index]
    span = freq[index + 1] - freq[index - 1]
    offsets = (freq[index - 1:index + 2] - centre) / span
    a, b, c = np.polyfit(offsets, _db(h[index - 1:index + 2]), 2)
    if a >= 0.0:
        return float(centre), float(_db(h[index]))
    vertex = -b / (2.0 * a)
    return float(centre + vertex * span), float(c - b * b / (4.0 * a))


def _crossing(freq, level_db, inside, outside):
    # linear in dB between the last sample above the level and the first below
    fraction = level_db[inside] / (level_db[inside] - level_db[outside])
    return freq[inside] + fraction * (freq[outside] - freq[inside])


def bandwidth_3db(freq, h):
    """Half-power bandwidth in Hz from crossings interpolated linearly in dB on each side of the peak."""
    freq, h = _grid(freq, h)
    index = _peak_index(freq, h)
    _, gain_db = peak(freq, h)
    relative = _db(h) - (gain_db - HALF_POWER_DB)

    below_left = np.nonzero(relative[:index] < 0.0)[0]
    below_right = np.nonzero(relative[index + 1:] < 0.0)[0]
    if below_left.size == 0:
        raise ValueError("lower -3 dB crossing lies below the grid")
    if below_right.size == 0:
        raise ValueError("upper -3 dB crossing lies above the grid")

    left = below_left[-1]
    right = index + 1 + below_right[0]
    lower = _crossing(freq, relative, left + 1, left)
    upper = _crossing(freq, relative, right - 1, right)
    return float(upper - lower)


def gain_at(freq, h, f):
    """Gain in dB at ``f``, interpolated linearly in dB."""
    freq, h = _grid(freq, h)
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"{f:.6g} Hz lies outside the grid {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    return float(np.interp(f, freq, _db(h)))


def stable_branch(freq, h):
    """True when the unwrapped phase falls through the peak (positive group delay).

    Poles mirrored into the right half plane give the same |H| as the stable
    pair, but their phase rises through f0, so only the phase tells the two
    apart.
    """
    freq, h = _grid(freq, h)
    index = _peak_index(freq, h)
    phase = np.unwrap(np.angle(h))
    slope = (phase[index + 1] - phase[index - 1]) / (freq[index + 1] - freq[index - 1])
    return bool(slope < 0.0)


def s11_db(freq, z_in, z0=100.0):
    """|S11| in dB of an input impedance against the differential port impedance ``z0``."""
    freq, z_in = _grid(freq, z_in)
    frequency = skrf.Frequency.from_f(freq, unit="hz")
    network = skrf.Network.from_z(z_in.astype(complex).reshape(-1, 1, 1), frequency=frequency, z0=z0)
    with np.errstate(divide="ignore"):
        return network.s_db[:, 0, 0]


def ac_figures(freq, h, reject_hz=3.1e9):
    """All figures of one response. ``reject_db`` is the peak gain minus the gain at ``reject_hz``, or
    nan with ``reject_hz`` None, for a sweep that need not reach the rejection frequency."""
    f0_hz, gain_db = peak(freq, h)
    return AcFigures(
        f0_hz=f0_hz,
        bw_hz=bandwidth_3db(freq, h),
        gain_db=gain_db,
        reject_db=np.nan if reject_hz is None else gain_db - gain_at(freq, h, reject_hz),
        stable=stable_branch(freq, h),
    )
