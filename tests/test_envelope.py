import numpy as np
import pytest

from qbpf.envelope import decay_bandwidth, demodulated_envelope, window_mean

from grids import jittered_time

F0 = 3.6e9
BW = 60e6
SIGMA = np.pi * BW


def coupling_drift(t):
    # coupling capacitors settling plus a slow ramp
    return 0.4 * np.exp(-t / 150e-9) + 2e6 * t


def ringing(t, growth=-SIGMA):
    return 0.2 * np.exp(growth * t) * np.sin(2 * np.pi * F0 * t + 0.3) + coupling_drift(t)


def continuous_mean(t0, t1, rate=SIGMA):
    return 0.2 * (np.exp(-rate * t0) - np.exp(-rate * t1)) / (rate * (t1 - t0))


def test_decay_rate_through_drift():
    t = jittered_time(25e-9, 2e-12, seed=11)
    times, env = demodulated_envelope(t, ringing(t), F0, 1e-9, 24e-9)
    assert decay_bandwidth(times, env) == pytest.approx(BW, rel=0.02)


def test_window_mean_ratio_through_drift():
    t = jittered_time(25e-9, 2e-12, seed=12)
    times, env = demodulated_envelope(t, ringing(t), F0, 1e-9, 24e-9)
    early = window_mean(times, env, 2e-9, 5e-9)
    late = window_mean(times, env, 8e-9, 11e-9)
    assert early == pytest.approx(continuous_mean(2e-9, 5e-9), rel=0.03)
    assert early / late == pytest.approx(continuous_mean(2e-9, 5e-9) / continuous_mean(8e-9, 11e-9), rel=0.03)


def test_envelope_samples_once_per_period():
    t = jittered_time(25e-9, 2e-12, seed=13)
    times, env = demodulated_envelope(t, ringing(t), F0, 1e-9, 24e-9)
    assert times.size == int(23e-9 * F0)
    assert np.allclose(np.diff(times), 1 / F0)
    assert env == pytest.approx(0.2 * np.exp(-SIGMA * times), rel=0.02)


def test_growing_tank_gives_negative_bandwidth():
    t = jittered_time(10e-9, 2e-12, seed=14)
    times, env = demodulated_envelope(t, ringing(t, growth=+SIGMA), F0, 1e-9, 9e-9)
    assert decay_bandwidth(times, env) == pytest.approx(-BW, rel=0.02)


def test_drift_alone_gives_flat_envelope():
    t = jittered_time(10e-9, 2e-12, seed=15)
    v = 0.1 * np.sin(2 * np.pi * F0 * t) + coupling_drift(t)
    _, env = demodulated_envelope(t, v, F0, 1e-9, 9e-9)
    assert env == pytest.approx(0.1, rel=0.01)


def test_empty_window_fails():
    times = np.array([1e-9, 2e-9, 3e-9])
    with pytest.raises(ValueError, match="no envelope samples"):
        window_mean(times, np.ones(3), 4e-9, 5e-9)


def test_zero_envelope_fails():
    with pytest.raises(ValueError, match="positive"):
        decay_bandwidth(np.array([1e-9, 2e-9, 3e-9]), np.array([1.0, 0.0, 0.5]))
