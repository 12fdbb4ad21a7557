import math

import numpy as np
import pytest

from qbpf import intermod
from qbpf.spectrum import common_window, tone_amplitude

from grids import jittered_time

F1 = 3.595e9
F2 = 3.605e9
SOURCE_OHM = 100.0


def cubic_run(input_dbm, gain, iip3_dbm, t, skew=1.0):
    """Two tones from a 100 ohm source through y = a1 x - a3 x^3 with a known input-referred IIP3.

    ``skew`` scales the tone at f2 to make the IM3 sides unequal.
    """
    # x is the available-power emf over 2 (matched pins), so A_IIP3^2 = 4/3 a1/a3 at the pins
    amplitude = intermod.source_emf(input_dbm, SOURCE_OHM) / 2.0
    intercept = intermod.source_emf(iip3_dbm, SOURCE_OHM) / 2.0
    a3 = 4.0 / 3.0 * gain / intercept**2
    x = amplitude * np.cos(2 * np.pi * F1 * t) + skew * amplitude * np.cos(2 * np.pi * F2 * t + 0.7)
    return gain * x - a3 * x**3


def measure(input_dbm, v, t):
    window = common_window(5e-9, t[-1], [F1, F2])
    low, high = intermod.im3_frequencies(F1, F2)
    return intermod.TwoTone(
        input_dbm=input_dbm,
        fundamental_low=tone_amplitude(t, v, F1, window),
        fundamental_high=tone_amplitude(t, v, F2, window),
        im3_low=tone_amplitude(t, v, low, window),
        im3_high=tone_amplitude(t, v, high, window),
    )


@pytest.fixture(scope="module")
def time_grid():
    return jittered_time(210e-9, 1e-12, seed=5)


def test_source_emf_of_minus_40_dbm():
    # 0.1 uW available into 100 ohm is 8.944 mV peak open circuit
    assert intermod.source_emf(-40.0, SOURCE_OHM) == pytest.approx(8.944e-3, rel=1e-3)


def test_im3_frequencies_in_order():
    assert intermod.im3_frequencies(F1, F2) == pytest.approx((3.585e9, 3.615e9))
    with pytest.raises(ValueError):
        intermod.im3_frequencies(F2, F1)


def test_cubic_gives_its_iip3(time_grid):
    v = cubic_run(-55.0, 7.0, -29.0, time_grid)
    figures = intermod.intercept(measure(-55.0, v, time_grid))
    assert figures.iip3_dbm == pytest.approx(-29.0, abs=0.05)
    pins = intermod.source_emf(-55.0, SOURCE_OHM) / 2.0
    assert figures.fundamental_dbv == pytest.approx(20 * math.log10(7.0 * pins), abs=0.1)


def test_compressed_cubic_reads_low(time_grid):
    # at -40 dBm the cubic also compresses each fundamental by 9/4 a3 A^3, which pulls the
    # extrapolated intercept about 1.2 dB under the true one
    v = cubic_run(-40.0, 7.0, -29.0, time_grid)
    figures = intermod.intercept(measure(-40.0, v, time_grid))
    ratio = 10 ** ((-29.0 + 40.0) / 10.0) - 3.0
    assert figures.iip3_dbm == pytest.approx(-40.0 + 10 * math.log10(ratio), abs=0.02)
    assert figures.iip3_dbm == pytest.approx(-30.18, abs=0.02)


def test_cubic_slope_is_three(time_grid):
    low = intermod.intercept(measure(-45.0, cubic_run(-45.0, 7.0, -29.0, time_grid), time_grid))
    high = intermod.intercept(measure(-40.0, cubic_run(-40.0, 7.0, -29.0, time_grid), time_grid))
    slope = intermod.im3_slope(-45.0, low.im3_dbv, -40.0, high.im3_dbv)
    assert slope == pytest.approx(3.0, abs=0.05)
    assert not intermod.slope_off(slope)


@pytest.mark.parametrize("skew, side", [(1.5, "high"), (1 / 1.5, "low")])
def test_unequal_tones_pick_the_worse_side(time_grid, skew, side):
    # 2 f2 - f1 goes as A2^2 A1, so a stronger f2 raises the upper product
    v = cubic_run(-45.0, 7.0, -29.0, time_grid, skew=skew)
    figures = intermod.intercept(measure(-45.0, v, time_grid))
    assert figures.worst_side == side
    assert figures.im3_dbv == max(figures.im3_low_dbv, figures.im3_high_dbv)
    assert abs(figures.im3_high_dbv - figures.im3_low_dbv) == pytest.approx(20 * math.log10(1.5), abs=0.05)


@pytest.mark.parametrize("low, high, worst, side", [
    (-80.0, -74.0, -74.0, "high"),
    (-74.0, -80.0, -74.0, "low"),
])
def test_worst_side_in_both_orders(low, high, worst, side):
    assert intermod.worst_side(low, high) == (worst, side)


def test_iip3_from_one_level():
    # 30 dB below the fundamental at -45 dBm puts the intercept 15 dB above the input
    assert intermod.iip3_dbm(-45.0, -20.0, -50.0) == pytest.approx(-30.0)


def test_im3_above_fundamental_fails():
    with pytest.raises(ValueError, match="not below the fundamental"):
        intermod.iip3_dbm(-40.0, -30.0, -25.0)
    run = intermod.TwoTone(-40.0, 0.03, 0.03, 0.05, 0.001)
    with pytest.raises(ValueError, match="not below the fundamental"):
        intermod.intercept(run)


@pytest.mark.parametrize("field", ["fundamental_low", "fundamental_high", "im3_low", "im3_high", "input_dbm"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
def test_garbled_run_fails(field, bad):
    values = {"input_dbm": -45.0, "fundamental_low": 0.03, "fundamental_high": 0.03,
              "im3_low": 1e-4, "im3_high": 1e-4}
    values[field] = bad
    with pytest.raises(ValueError):
        intermod.intercept(intermod.TwoTone(**values))


@pytest.mark.parametrize("amplitude", [0.0, -1e-3])
def test_missing_tone_fails(amplitude):
    with pytest.raises(ValueError, match="not positive"):
        intermod.intercept(intermod.TwoTone(-45.0, 0.03, 0.03, amplitude, 1e-4))


def test_slope_sign_and_flag():
    assert intermod.im3_slope(-45.0, -80.0, -40.0, -65.0) == pytest.approx(3.0)
    assert intermod.im3_slope(-45.0, -65.0, -40.0, -80.0) == pytest.approx(-3.0)
    assert intermod.slope_off(-3.0)

    # a floor-bound IM3 hardly moves between levels
    floor = intermod.im3_slope(-45.0, -100.0, -40.0, -98.0)
    assert floor == pytest.approx(0.4)
    assert intermod.slope_off(floor)
    assert intermod.slope_off(4.0)
    assert not intermod.slope_off(2.6)


@pytest.mark.parametrize("args", [
    (-40.0, -80.0, -45.0, -65.0),
    (-45.0, -80.0, -45.0, -65.0),
    (-45.0, math.nan, -40.0, -65.0),
])
def test_slope_needs_two_rising_levels(args):
    with pytest.raises(ValueError):
        intermod.im3_slope(*args)


def test_non_finite_slope_is_refused():
    with pytest.raises(ValueError):
        intermod.slope_off(math.nan)
