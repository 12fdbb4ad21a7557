import pytest

from qbpf.acfigures import AcFigures
from qbpf.drift import HeldPoint, PointsError, f0_drift_mhz, read_points, slope, write_points

TEMPERATURES = (-40, 0, 27, 55, 85)


def figures(f0, bw, stable=True):
    return AcFigures(f0_hz=f0, bw_hz=bw, gain_db=14.6, reject_db=28.3, stable=stable)


def held(x, f0, stable=True):
    return HeldPoint(x, f0, 60e6, stable)


# -2 MHz/K through 3.6 GHz at 27 C
FALLING = [held(t, 3.6e9 - 2e6 * (t - 27)) for t in TEMPERATURES]


@pytest.mark.parametrize("points", [FALLING, FALLING[::-1], FALLING[2:] + FALLING[:2]])
def test_known_drift_in_any_order(points):
    assert f0_drift_mhz(points) == pytest.approx(-2.0, rel=1e-9)


def test_rising_supply_gives_positive_drift():
    points = [held(v, 3.6e9 + 6.5e6 * (v - 1.2)) for v in (1.08, 1.14, 1.2, 1.26, 1.32)]
    assert f0_drift_mhz(points) == pytest.approx(6.5, rel=1e-9)


def test_slope_is_least_squares():
    # y = 2x with the middle point 1 high: the fit keeps slope 2
    assert slope([0.0, 1.0, 2.0], [0.0, 3.0, 4.0]) == pytest.approx(2.0)
    assert slope([0.0, 1.0, 2.0], [4.0, 3.0, 0.0]) == pytest.approx(-2.0)


@pytest.mark.parametrize("xs, ys", [([1.0, 1.0], [2.0, 3.0]), ([1.0], [2.0]), ([1.0, 2.0], [2.0, float("nan")]),
                                    ([1.0, 2.0], [2.0])])
def test_slope_refuses_bad_input(xs, ys):
    with pytest.raises(PointsError):
        slope(xs, ys)


def test_unstable_point_fails():
    with pytest.raises(PointsError, match="85"):
        f0_drift_mhz(FALLING[:-1] + [held(85, 3.4e9, stable=False)])


def test_points_file_round_trip(tmp_path):
    path = tmp_path / "supply_points.csv"
    write_points(path, "vdd_v", [(1.08, figures(3.5984e9, 56.7e6)), (1.32, figures(3.6011e9, 59.9e6, False))])
    assert path.read_text().splitlines()[0] == "vdd_v,f0_hz,bw_hz,stable"
    assert read_points(path, "vdd_v") == [HeldPoint(1.08, 3.5984e9, 56.7e6, True),
                                          HeldPoint(1.32, 3.6011e9, 59.9e6, False)]


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(PointsError, match="missing"):
        read_points(tmp_path / "none.csv", "temp_c")


GOOD = "temp_c,f0_hz,bw_hz,stable\n-40,3.7e9,50e6,1\n85,3.5e9,80e6,1\n"


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("temp_c", "vdd_v"),
    GOOD.replace("3.5e9", "3.5 GHz"),
    GOOD.replace("3.5e9", "nan"),
    GOOD.replace("80e6,1", "80e6"),
    GOOD.replace("80e6,1", "80e6,yes"),
    "temp_c,f0_hz,bw_hz,stable\n-40,3.7e9,50e6,1\n",
])
def test_garbled_points_file_fails(tmp_path, text):
    path = tmp_path / "temperature_points.csv"
    path.write_text(text)
    with pytest.raises(PointsError):
        read_points(path, "temp_c")
