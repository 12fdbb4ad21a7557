import numpy as np
import pytest

from qbpf.spectrum import common_window, tone_amplitude

from grids import jittered_time


def two_tones(t):
    drift = 0.02 * (1 - np.exp(-t / 200e-9))
    return (
        0.6
        + drift
        + 0.3 * np.sin(2 * np.pi * 3.6e9 * t + 0.4)
        + 0.05 * np.cos(2 * np.pi * 3.1e9 * t - 1.1)
    )


def test_common_window_of_carrier_and_blocker():
    assert common_window(2e-9, 25e-9, [3.6e9, 3.1e9]) == pytest.approx((2e-9, 22e-9), abs=1e-18)
    assert common_window(0.0, 10e-9, [3.6e9, 3.1e9]) == pytest.approx((0.0, 10e-9), abs=1e-18)


def test_common_window_too_short_fails():
    with pytest.raises(ValueError, match="common period"):
        common_window(0.0, 9.9e-9, [3.6e9, 3.1e9])


def test_common_window_needs_whole_hertz():
    with pytest.raises(ValueError, match="whole number of hertz"):
        common_window(0.0, 20e-9, [3.6e9 + 0.25])


def test_two_tones_on_uneven_grid():
    t = jittered_time(30e-9, 2e-12, seed=1)
    v = two_tones(t)
    window = common_window(5e-9, 30e-9, [3.6e9, 3.1e9])
    assert tone_amplitude(t, v, 3.6e9, window) == pytest.approx(0.3, rel=2e-3)
    assert tone_amplitude(t, v, 3.1e9, window) == pytest.approx(0.05, rel=5e-3)


def test_window_shrinks_to_whole_periods():
    # a window 0.37 periods past 36 periods still reads a lone tone exactly
    t = jittered_time(20e-9, 2e-12, seed=2)
    v = 0.25 * np.sin(2 * np.pi * 3.6e9 * t)
    window = (1e-9, 1e-9 + 36.37 / 3.6e9)
    assert tone_amplitude(t, v, 3.6e9, window) == pytest.approx(0.25, rel=2e-3)


def test_window_outside_waveform_fails():
    t = jittered_time(10e-9, 2e-12, seed=3)
    v = np.sin(2 * np.pi * 3.6e9 * t)
    with pytest.raises(ValueError, match="not inside"):
        tone_amplitude(t, v, 3.6e9, (5e-9, 15e-9))


def test_window_without_whole_period_fails():
    t = jittered_time(10e-9, 2e-12, seed=4)
    v = np.sin(2 * np.pi * 3.6e9 * t)
    with pytest.raises(ValueError, match="no whole period"):
        tone_amplitude(t, v, 3.6e9, (1e-9, 1.2e-9))
