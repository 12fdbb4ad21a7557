"""Envelope of a ringing waveform by demodulation at f0."""

import numpy as np

from qbpf.spectrum import SAMPLES_PER_PERIOD, as_waveform, resample_periods, whole_periods


def demodulated_envelope(t, v, f0, t_start, t_stop):
    """Return ``(centre_times, amplitudes)``, one pair per whole period of ``f0`` from ``t_start``.

    Each period is multiplied by cos and sin at ``f0`` and averaged. A slow
    drift such as the coupling capacitors charging is nearly constant over
    one period, so it averages out.
    """
    t, v = as_waveform(t, v)
    periods = whole_periods(t_start, t_stop, f0)
    if periods < 1:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s holds no whole period of {f0:.6g} Hz")

    grid, samples = resample_periods(t, v, f0, t_start, periods, SAMPLES_PER_PERIOD)
    angle = 2.0 * np.pi * f0 * (grid - t_start)
    in_phase = (samples * np.cos(angle)).reshape(periods, SAMPLES_PER_PERIOD).mean(axis=1)
    quadrature = (samples * np.sin(angle)).reshape(periods, SAMPLES_PER_PERIOD).mean(axis=1)

    centres = t_start + (np.arange(periods) + 0.5) / f0
    return centres, 2.0 * np.hypot(in_phase, quadrature)


def window_mean(times, env, t0, t1):
    """Mean of the envelope over the samples with ``t0 <= time <= t1``."""
    times = np.asarray(times, dtype=float)
    env = np.asarray(env, dtype=float)
    inside = (times >= t0) & (times <= t1)
    if not np.any(inside):
        raise ValueError(f"no envelope samples between {t0:.6g} and {t1:.6g} s")
    return float(np.mean(env[inside]))


def decay_bandwidth(times, env):
    """-3 dB bandwidth in Hz of a ringing tank from the slope of log(envelope).

    The envelope of a second-order section decays as exp(-pi * BW * t), so a
    least-squares line through log(envelope) gives BW = -slope / pi.
    """
    times = np.asarray(times, dtype=float)
    env = np.asarray(env, dtype=float)
    if times.size < 2 or times.shape != env.shape:
        raise ValueError("need at least two envelope samples")
    if np.any(env <= 0.0):
        raise ValueError("envelope must be positive to take its logarithm")
    slope, _ = np.polyfit(times, np.log(env), 1)
    return float(-slope / np.pi)
