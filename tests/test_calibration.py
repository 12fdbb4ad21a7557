import math
from pathlib import Path

import numpy as np
import pytest

from qbpf.acfigures import AcFigures
from qbpf.calibration import (OnsetError, Point, PointsError, Window, figures_in_windows, flat, measured, onset,
                              read_points, slope_at, unresolved, window_figures, write_points)

CASES = Path(__file__).parent / "cases" / "calibration"
WIDE = Window(1501, 2.9e9, 4.4e9)
NARROW = Window(1201, 3.57e9, 3.63e9)


def resonance(freq, f0, bw, mirrored=False):
    """Second-order bandpass with a peak gain of 5, its poles mirrored into the right half plane on request."""
    s = 2j * np.pi * np.asarray(freq)
    damping = 2 * np.pi * bw * (-1.0 if mirrored else 1.0)
    return 5.0 * s * 2 * np.pi * bw / (s * s + s * damping + (2 * np.pi * f0) ** 2)


def swept(f0, bw, mirrored=False):
    calls = []

    def sweep(window):
        calls.append(window)
        freq = np.linspace(window.start, window.stop, window.points)
        return freq, resonance(freq, f0, bw, mirrored)

    return sweep, calls


# slope
def tank(tune):
    # 3.6 GHz at 0.3 V, falling 2.7 GHz/V and bending
    return 3.6e9 - 2.7e9 * (tune - 0.3) + 4.0e9 * (tune - 0.3) ** 2


@pytest.mark.parametrize("tunes", [(0.29, 0.3, 0.31), (0.31, 0.29, 0.3), (0.28, 0.3, 0.33)])
def test_slope_of_a_known_curve_in_any_order(tunes):
    assert slope_at([(tune, tank(tune)) for tune in tunes], 0.3) == pytest.approx(-2.7e9, rel=1e-6)


def test_slope_off_the_middle():
    points = [(tune, tank(tune)) for tune in (0.28, 0.3, 0.32)]
    assert slope_at(points, 0.32) == pytest.approx(-2.7e9 + 8.0e9 * 0.02, rel=1e-6)


def test_slope_keeps_its_sign():
    points = [(tune, 7.2e9 - tank(tune)) for tune in (0.29, 0.3, 0.31)]
    assert slope_at(points, 0.3) == pytest.approx(2.7e9, rel=1e-6)


@pytest.mark.parametrize("points, x", [
    ([(0.29, 3.627e9), (0.31, 3.573e9)], 0.3),
    ([(0.29, 3.627e9), (0.29, 3.627e9), (0.31, 3.573e9)], 0.3),
    ([(0.29, 3.627e9), (0.3, math.nan), (0.31, 3.573e9)], 0.3),
    ([(0.29, 3.627e9), (0.3, 3.6e9), (0.31, 3.573e9)], 0.4),
])
def test_slope_of_bad_points_fails(points, x):
    with pytest.raises(ValueError):
        slope_at(points, x)


# point files
def test_points_survive_a_round_trip(tmp_path):
    figures = AcFigures(f0_hz=3.59999e9, bw_hz=60.0759e6, gain_db=14.63, reject_db=28.3, stable=True)
    mirrored = AcFigures(f0_hz=3.60004e9, bw_hz=0.81e6, gain_db=32.4, reject_db=math.nan, stable=False)
    points = [measured(0.297772, 0.795799, figures), unresolved(0.06, 0.795799), measured(0.2968, 0.825, mirrored)]
    path = tmp_path / "points.txt"
    write_points(path, points, "written by a test")
    read = read_points(path)

    assert [point.state for point in read] == ["stable", "unresolved", "unstable"]
    assert read[0].f0_hz == pytest.approx(3.59999e9, abs=1e3)
    assert read[0].bw_hz == pytest.approx(60.0759e6, abs=100)
    assert read[0].v_tune == 0.297772 and read[0].vq == 0.795799
    assert read[1].v_tune == 0.06 and math.isnan(read[1].bw_hz)
    assert read[2].bw_hz == pytest.approx(0.81e6) and not read[2].stable
    assert path.read_text().startswith("# written by a test\n")


def test_points_of_a_bench_file():
    points = read_points(CASES / "points_good.txt")
    assert len(points) == 4
    assert math.isnan(points[0].v_tune) and points[0].vq == 0.62 and not points[0].resolved
    assert (points[1].v_tune, points[1].vq, points[1].gain_db, points[1].state) == (0.3012, 0.645, 6.12, "stable")
    assert points[1].f0_hz == pytest.approx(3.6001e9, abs=1.0)
    assert points[1].bw_hz == pytest.approx(171.25e6, abs=1.0)
    assert points[2].bw_hz == pytest.approx(60.0759e6)
    assert points[3].state == "unstable"


@pytest.mark.parametrize("name, message", [
    ("points_missing.txt", "missing"),
    ("points_header.txt", "columns"),
    ("points_ragged.txt", "5 columns"),
    ("points_state.txt", "settled"),
    ("points_stable_missing.txt", "every number"),
    ("points_nan.txt", "not finite"),
    ("points_token.txt", "not a number"),
    ("points_empty.txt", "no points"),
    ("points_no_control.txt", "neither control"),
])
def test_garbled_point_files_fail(name, message):
    with pytest.raises(PointsError, match=message):
        read_points(CASES / name)


# sweep windows
def test_narrow_window_resolves_a_band_that_the_wide_one_misreads():
    sweep, calls = swept(3.6002e9, 0.4e6)
    figures = figures_in_windows(sweep, (NARROW, WIDE))
    assert calls == [NARROW]
    assert figures.bw_hz == pytest.approx(0.4e6, rel=0.01)
    assert figures.f0_hz == pytest.approx(3.6002e9, abs=5e3)
    assert figures.gain_db == pytest.approx(20 * math.log10(5), abs=0.01)
    assert figures.stable and math.isnan(figures.reject_db)

    freq, h = sweep(WIDE)
    assert window_figures(freq, h).bw_hz > 1.2 * 0.4e6


def test_wide_band_falls_back_to_the_wide_window():
    sweep, calls = swept(3.6e9, 60e6)
    figures = figures_in_windows(sweep, (NARROW, WIDE))
    assert calls == [NARROW, WIDE]
    assert figures.bw_hz == pytest.approx(60e6, rel=0.001)


def test_mirrored_poles_read_unstable():
    sweep, _ = swept(3.6002e9, 0.4e6, mirrored=True)
    figures = figures_in_windows(sweep, (NARROW, WIDE))
    assert not figures.stable
    assert figures.bw_hz == pytest.approx(0.4e6, rel=0.01)


def test_peak_outside_every_window_fails():
    sweep, calls = swept(4.6e9, 60e6)
    with pytest.raises(ValueError, match="3.570 to 3.630 GHz.*2.900 to 4.400 GHz"):
        figures_in_windows(sweep, (NARROW, WIDE))
    assert len(calls) == 2
    with pytest.raises(ValueError):
        figures_in_windows(sweep, ())


# tail off
def point(bw, state="stable"):
    return Point(0.3, 0.7, 3.6e9, bw, 10.0, state)


def test_flat_within_one_percent():
    assert flat(point(170e6), point(171.5e6))
    assert flat(point(171.5e6), point(170e6))
    assert not flat(point(170e6), point(174e6))
    assert not flat(point(174e6), point(170e6))


def test_flat_needs_two_stable_points():
    assert not flat(point(170e6), point(170e6, "unstable"))
    assert not flat(point(math.nan, "unresolved"), point(170e6))


# onset
def test_onset_brackets_a_known_threshold():
    calls = []

    def stable(vq):
        calls.append(vq)
        return vq < 0.8234

    found = onset(stable, 0.80, 0.85, 1e-3)
    assert found.stable < 0.8234 <= found.unstable
    assert found.unstable - found.stable <= 1e-3
    assert found.steps == len(calls) == 6


def test_onset_with_the_ends_the_other_way_round():
    found = onset(lambda vq: vq > 0.7766, 0.85, 0.75, 1e-3)
    assert found.unstable <= 0.7766 < found.stable
    assert found.stable - found.unstable <= 1e-3


def test_onset_stops_at_its_count():
    with pytest.raises(OnsetError, match="3 steps"):
        onset(lambda vq: vq < 0.8234, 0.80, 0.85, 1e-3, max_steps=3)


@pytest.mark.parametrize("stable_at, unstable_at, resolution", [
    (0.8, 0.8, 1e-3),
    (math.nan, 0.85, 1e-3),
    (0.8, 0.85, 0.0),
])
def test_onset_of_a_bad_bracket_fails(stable_at, unstable_at, resolution):
    with pytest.raises(ValueError):
        onset(lambda vq: True, stable_at, unstable_at, resolution)


def test_onset_passes_on_a_failed_point():
    def broken(vq):
        raise OnsetError("f0 could not be held")

    with pytest.raises(OnsetError, match="held"):
        onset(broken, 0.80, 0.85, 1e-3)
