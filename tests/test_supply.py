import pytest

from qbpf.acfigures import AcFigures
from qbpf.supply import supply_spread


def point(vdd, f0, bw, stable=True):
    return vdd, AcFigures(f0_hz=f0, bw_hz=bw, gain_db=17.0, reject_db=28.0, stable=stable)


RISING = [point(1.08, 3.598e9, 54e6), point(1.2, 3.600e9, 60e6), point(1.32, 3.6013e9, 67e6)]


@pytest.mark.parametrize("points", [RISING, RISING[::-1]])
def test_spread_in_both_orders(points):
    spread = supply_spread(points, 3.6e9)
    assert spread.bw_min_hz == 54e6
    assert spread.bw_max_hz == 67e6
    assert spread.f0_shift_hz == pytest.approx(2.0e6)


def test_f0_shift_takes_magnitude_both_ways():
    below = [point(1.08, 3.590e9, 60e6), point(1.32, 3.605e9, 60e6)]
    assert supply_spread(below, 3.6e9).f0_shift_hz == pytest.approx(10e6)
    assert supply_spread(below[::-1], 3.6e9).f0_shift_hz == pytest.approx(10e6)


def test_unstable_point_fails():
    with pytest.raises(ValueError, match="1.32"):
        supply_spread(RISING[:2] + [point(1.32, 3.6e9, 60e6, stable=False)], 3.6e9)


def test_no_points_fails():
    with pytest.raises(ValueError):
        supply_spread([], 3.6e9)
