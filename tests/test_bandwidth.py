import numpy as np
import pytest

from qbpf.acfigures import ac_figures
from qbpf.bandwidth import MAX_CALLS, set_bandwidth
from qbpf.trim import BW_TOLERANCE_HZ

FREQ = np.arange(3.0e9, 4.2e9, 0.5e6)
Q_RANGE = (0.06, 1.14)


class Tank:
    """Second-order section whose damping falls linearly with q and turns negative past q_crit."""

    def __init__(self, q_crit=0.8, bw_per_volt=500e6, f0=3.6e9):
        self.q_crit = q_crit
        self.bw_per_volt = bw_per_volt
        self.f0 = f0
        self.calls = 0

    def damping(self, q):
        return self.bw_per_volt * (self.q_crit - q)

    def __call__(self, q):
        self.calls += 1
        s = 2j * np.pi * FREQ
        w0 = 2 * np.pi * self.f0
        damping = 2 * np.pi * self.damping(q)
        return ac_figures(FREQ, 5.0 * damping * s / (s**2 + damping * s + w0**2))


@pytest.mark.parametrize("target", [30e6, 60e6, 150e6])
def test_reaches_target_on_stable_branch(target):
    tank = Tank()
    q, figures, calls = set_bandwidth(tank, target, Q_RANGE)
    print(f"bandwidth set in {calls} calls")
    assert calls == tank.calls <= MAX_CALLS
    assert figures.stable
    assert abs(figures.bw_hz - target) <= BW_TOLERANCE_HZ
    assert tank.damping(q) == pytest.approx(target, abs=BW_TOLERANCE_HZ + 0.05e6)


def test_refuses_the_mirrored_branch():
    # past q_crit the mirrored poles show 60 MHz too; the answer must lie below q_crit
    tank = Tank(q_crit=0.5)
    q, figures, _ = set_bandwidth(tank, 60e6, Q_RANGE)
    assert q < tank.q_crit
    assert figures.stable


def test_unreachable_when_band_stays_wide():
    tank = Tank(q_crit=2.0)
    q, figures, calls = set_bandwidth(tank, 60e6, Q_RANGE)
    assert q is None
    assert figures.bw_hz > 60e6
    assert calls == 2


def test_unreachable_when_band_starts_narrow():
    tank = Tank(q_crit=0.1, bw_per_volt=100e6)
    q, _, calls = set_bandwidth(tank, 60e6, Q_RANGE)
    assert q is None
    assert calls == 1


def test_sweep_too_narrow_counts_as_wide_band():
    tank = Tank()

    def measure(q):
        if q < 0.3:
            raise ValueError("lower -3 dB crossing lies below the grid")
        return tank(q)

    q, figures, _ = set_bandwidth(measure, 60e6, Q_RANGE)
    assert abs(figures.bw_hz - 60e6) <= BW_TOLERANCE_HZ
    assert 0.3 <= q < tank.q_crit


@pytest.mark.parametrize("start", [0.06, 0.3, 0.55, 0.79, 1.14])
def test_start_from_a_neighbour_reaches_target(start):
    tank = Tank()
    q, figures, calls = set_bandwidth(tank, 60e6, Q_RANGE, start=start)
    assert figures.stable
    assert abs(figures.bw_hz - 60e6) <= BW_TOLERANCE_HZ
    assert calls == tank.calls <= MAX_CALLS


def test_start_near_the_answer_saves_calls():
    from_ends = Tank()
    set_bandwidth(from_ends, 60e6, Q_RANGE)
    seeded = Tank()
    set_bandwidth(seeded, 60e6, Q_RANGE, start=0.69)
    assert seeded.calls < from_ends.calls


@pytest.mark.parametrize("start", [0.1, 1.0])
def test_start_unreachable_when_band_stays_wide(start):
    tank = Tank(q_crit=2.0)
    q, figures, _ = set_bandwidth(tank, 60e6, Q_RANGE, start=start)
    assert q is None
    assert figures.bw_hz > 60e6


@pytest.mark.parametrize("start", [0.08, 1.0])
def test_start_unreachable_when_band_starts_narrow(start):
    tank = Tank(q_crit=0.1, bw_per_volt=100e6)
    q, _, calls = set_bandwidth(tank, 60e6, Q_RANGE, start=start)
    assert q is None
    assert calls == 2


def test_start_outside_the_range_fails():
    with pytest.raises(ValueError):
        set_bandwidth(Tank(), 60e6, Q_RANGE, start=1.2)


# a Newton step on a prior slope before the range's end
@pytest.mark.parametrize("start", [0.3, 0.75], ids=["below", "above"])
def test_exact_prior_slope_saves_the_range_ends(start):
    tank = Tank()
    visited = []

    def measure(q):
        visited.append(q)
        return tank(q)

    q, figures, calls = set_bandwidth(measure, 60e6, Q_RANGE, start=start, slope=-500e6)
    assert calls == tank.calls
    assert figures.stable and abs(figures.bw_hz - 60e6) <= BW_TOLERANCE_HZ
    assert Q_RANGE[0] not in visited and Q_RANGE[1] not in visited
    plain = Tank()
    set_bandwidth(plain, 60e6, Q_RANGE, start=start)
    assert calls < plain.calls


@pytest.mark.parametrize("start, slope", [(0.3, -300e6), (0.3, -2000e6), (0.75, -2000e6), (0.75, +500e6)],
                         ids=["shallow", "steep", "above-steep", "wrong-sign"])
def test_wrong_prior_slope_still_reaches_target(start, slope):
    tank = Tank()
    q, figures, calls = set_bandwidth(tank, 60e6, Q_RANGE, start=start, slope=slope)
    assert calls == tank.calls <= MAX_CALLS
    assert figures.stable and abs(figures.bw_hz - 60e6) <= BW_TOLERANCE_HZ


def test_prior_slope_with_no_setting_in_range_still_says_none():
    tank = Tank(q_crit=2.0, bw_per_volt=100e6)
    q, figures, _ = set_bandwidth(tank, 60e6, Q_RANGE, start=0.5, slope=-500e6)
    assert q is None and figures.bw_hz > 60e6
