import math

import numpy as np
import pytest

from qbpf.acfigures import AcFigures, ac_figures
from qbpf.trim import (
    BW_TOLERANCE_HZ,
    F0_TOLERANCE_HZ,
    MAX_CALLS,
    TrimError,
    TrimPoint,
    best_point,
    trim,
)

FREQ = np.arange(3.0e9, 4.2e9, 0.5e6)
TUNE_RANGE = (0.33, 0.87)
Q_RANGE = (0.3, 1.1)


class Stage:
    """Second-order model of the stage with cross coupling and an unstable region past q_crit.

    The tank damping is ``bw_per_volt * (q_crit - q)`` (in Hz of bandwidth),
    optionally saturating at ``bw_max``. Past q_crit it turns negative, the
    poles mirror into the right half plane and the AC magnitude looks the
    same as the stable pair's.
    """

    def __init__(self, f0_per_volt=-1.0e9, f0_per_q=-6e6, q_crit=0.9, bw_per_volt=667e6,
                 bw_max=None, freq=FREQ, reject_hz=3.1e9):
        self.f0_per_volt = f0_per_volt
        self.f0_per_q = f0_per_q
        self.q_crit = q_crit
        self.bw_per_volt = bw_per_volt
        self.bw_max = bw_max
        self.freq = freq
        self.reject_hz = reject_hz
        self.calls = []

    def f0(self, tune, q):
        return 3.6e9 + self.f0_per_volt * (tune - 0.6) + 0.3e9 * (tune - 0.6) ** 2 + self.f0_per_q * (q - 0.5)

    def damping(self, tune, q):
        margin = self.q_crit + 0.03 * (tune - 0.6) - q
        bandwidth = self.bw_per_volt * margin
        if self.bw_max is not None:
            bandwidth = self.bw_max * math.tanh(bandwidth / self.bw_max)
        return bandwidth * (1.0 + 0.15 * (tune - 0.6))

    def response(self, tune, q):
        s = 2j * np.pi * self.freq
        w0 = 2 * np.pi * self.f0(tune, q)
        damping = 2 * np.pi * self.damping(tune, q)
        return 7.0 * damping * s / (s**2 + damping * s + w0**2)

    def figures(self, tune, q):
        return ac_figures(self.freq, self.response(tune, q), self.reject_hz)

    def __call__(self, tune, q):
        self.calls.append((tune, q))
        return self.figures(tune, q)


def assert_on_target(result, stage, f0_target, bw_target):
    print(f"trim converged in {result.calls} calls")
    assert result.calls == len(stage.calls) <= MAX_CALLS
    assert result.figures.stable
    assert abs(result.figures.f0_hz - f0_target) <= F0_TOLERANCE_HZ
    assert abs(result.figures.bw_hz - bw_target) <= BW_TOLERANCE_HZ

    # the model itself agrees within the tolerance plus the grid's error
    assert stage.damping(result.tune, result.q) > 0
    assert abs(stage.f0(result.tune, result.q) - f0_target) <= F0_TOLERANCE_HZ + 0.05e6
    assert abs(stage.damping(result.tune, result.q) - bw_target) <= BW_TOLERANCE_HZ + 0.05e6


# convergence on the model
@pytest.mark.parametrize(
    "f0_target, bw_target, model",
    [
        (3.6e9, 60e6, {}),
        (3.52e9, 45e6, {"f0_per_volt": -0.5e9}),
        (3.75e9, 90e6, {"f0_per_volt": -1.5e9, "f0_per_q": -10e6}),
        (3.6e9, 60e6, {"bw_max": 400e6, "q_crit": 1.0}),
        (3.65e9, 60e6, {"f0_per_volt": +0.8e9}),
    ],
    ids=["nominal", "slow-varactor", "fast-varactor", "saturating-q", "rising-f0"],
)
def test_trim_converges(f0_target, bw_target, model):
    stage = Stage(**model)
    result = trim(stage, f0_target, bw_target, TUNE_RANGE, Q_RANGE)
    assert_on_target(result, stage, f0_target, bw_target)


def test_trim_starts_at_low_q_and_given_tune():
    stage = Stage()
    trim(stage, 3.6e9, 60e6, TUNE_RANGE, Q_RANGE, tune_start=0.5)
    assert stage.calls[0] == (0.5, Q_RANGE[0])


def test_trim_starts_without_crossings():
    # at the low-Q end the band is wider than the sweep, so measure raises
    stage = Stage(bw_per_volt=2e9, freq=np.arange(3.3e9, 3.9e9, 0.5e6), reject_hz=3.35e9)
    with pytest.raises(ValueError):
        stage.figures(0.6, Q_RANGE[0])

    result = trim(stage, 3.6e9, 60e6, TUNE_RANGE, Q_RANGE)
    assert_on_target(result, stage, 3.6e9, 60e6)


def test_trim_recovers_from_failed_measure_after_good_point():
    stage = Stage()

    def measure(tune, q):
        if stage.damping(tune, q) < -20e6:
            raise ValueError("no -3 dB crossing")
        return stage(tune, q)

    result = trim(measure, 3.6e9, 60e6, TUNE_RANGE, Q_RANGE)
    print(f"trim converged in {result.calls} calls")
    assert result.calls <= MAX_CALLS
    assert result.figures.stable
    assert abs(result.figures.bw_hz - 60e6) <= BW_TOLERANCE_HZ


# the unstable mirror is never accepted
def test_trim_refuses_mirror_point_on_target():
    # Tune starts on f0 and the saturating q curve makes the third call land
    # on q_high, where the mirrored response shows exactly the target
    # bandwidth. A trim that read only the printed figures would stop there.
    bw_target = 60e6
    bw_max = 400e6
    q_crit = Q_RANGE[1] - 0.6 * math.atanh(bw_target / bw_max)
    stage = Stage(f0_per_q=0.0, bw_max=bw_max, bw_per_volt=bw_max / 0.6, q_crit=q_crit)
    f0_target = stage.f0(0.6, 0.5)

    result = trim(stage, f0_target, bw_target, TUNE_RANGE, Q_RANGE, tune_start=0.6)
    assert_on_target(result, stage, f0_target, bw_target)
    assert result.q < q_crit

    visited = [stage.figures(tune, q) for tune, q in stage.calls]
    naive_hits = [
        point for point in visited
        if not point.stable
        and abs(point.bw_hz - bw_target) <= BW_TOLERANCE_HZ
        and abs(point.f0_hz - f0_target) <= F0_TOLERANCE_HZ
    ]
    assert naive_hits, "the path never met the mirror point, so the test proves nothing"


def test_trim_refuses_target_reached_only_by_mirror():
    # The stable branch stops at 80 MHz and jumps to an oscillating tank whose
    # mirrored response prints about 60 MHz, where a naive bandwidth search
    # settles.
    stage = Stage()
    jump = 0.8

    def damping(tune, q):
        return 80e6 + 667e6 * (jump - q) if q < jump else -60e6 - 20e6 * (q - jump)

    stage.damping = damping
    with pytest.raises(TrimError) as failure:
        trim(stage, 3.6e9, 60e6, TUNE_RANGE, Q_RANGE)
    print(f"trim gave up after {failure.value.calls} calls: {failure.value}")
    assert failure.value.calls == len(stage.calls) <= MAX_CALLS
    assert failure.value.best is not None and failure.value.best.figures.stable
    assert failure.value.best.q < jump
    assert any(not stage.figures(tune, q).stable for tune, q in stage.calls)


# targets outside the ranges
def test_trim_fails_when_q_range_too_short():
    stage = Stage()
    with pytest.raises(TrimError, match="q above") as failure:
        trim(stage, 3.6e9, 60e6, TUNE_RANGE, (0.3, 0.75))
    print(f"trim gave up after {failure.value.calls} calls")
    assert failure.value.calls == len(stage.calls) <= MAX_CALLS
    assert failure.value.best.q == pytest.approx(0.75)


@pytest.mark.parametrize("f0_target, edge", [(4.3e9, "tune below"), (3.0e9, "tune above")])
def test_trim_fails_when_f0_outside_tune_range(f0_target, edge):
    stage = Stage()
    with pytest.raises(TrimError, match=edge) as failure:
        trim(stage, f0_target, 60e6, TUNE_RANGE, Q_RANGE)
    assert failure.value.calls == len(stage.calls) <= MAX_CALLS


def test_trim_gives_up_after_call_cap():
    # every call after the first fails, so the trim keeps backing off
    stage = Stage()

    def failing(tune, q):
        figures = stage(tune, q)
        if len(stage.calls) > 1:
            raise ValueError("no -3 dB crossing")
        return figures

    with pytest.raises(TrimError, match="no point within tolerance") as failure:
        trim(failing, 3.6e9, 60e6, TUNE_RANGE, Q_RANGE)
    print(f"trim gave up after {failure.value.calls} calls")
    assert failure.value.calls == MAX_CALLS == len(stage.calls)
    assert failure.value.best.q == Q_RANGE[0]


# best point, in both orders
def figures(f0_hz, bw_hz, stable=True):
    return AcFigures(f0_hz, bw_hz, 17.0, 25.0, stable)


@pytest.mark.parametrize("reverse", [False, True])
def test_best_point_picks_smaller_error_in_either_order(reverse):
    near = TrimPoint(0.60, 0.80, figures(3.6e9 + 0.4e6, 60e6 + 0.2e6))
    far = TrimPoint(0.61, 0.79, figures(3.6e9 + 0.2e6, 60e6 + 0.9e6))
    points = [far, near][::-1] if reverse else [far, near]
    assert best_point(points, 3.6e9, 60e6) is near


@pytest.mark.parametrize("reverse", [False, True])
def test_best_point_skips_mirror_and_failed_calls(reverse):
    mirror = TrimPoint(0.60, 0.95, figures(3.6e9, 60e6, stable=False))
    failed = TrimPoint(0.60, 1.00, None)
    stable = TrimPoint(0.60, 0.70, figures(3.6e9, 90e6))
    points = [mirror, failed, stable]
    assert best_point(points[::-1] if reverse else points, 3.6e9, 60e6) is stable
    assert best_point([mirror, failed], 3.6e9, 60e6) is None


# a start from prior slopes
@pytest.mark.parametrize(
    "model",
    [{}, {"f0_per_volt": -0.5e9}, {"f0_per_volt": -1.5e9, "f0_per_q": -10e6}, {"bw_max": 400e6, "q_crit": 1.0}],
    ids=["nominal", "slow-varactor", "fast-varactor", "saturating-q"],
)
def test_prior_slopes_shorten_the_trim(model):
    plain = Stage(**model)
    trim(plain, 3.6e9, 60e6, TUNE_RANGE, Q_RANGE)
    primed = Stage(**model)
    result = trim(primed, 3.6e9, 60e6, TUNE_RANGE, Q_RANGE, q_start=0.5, slopes=(-1.0e9, -667e6))
    assert_on_target(result, primed, 3.6e9, 60e6)
    print(f"{len(plain.calls)} calls from the low-Q end, {len(primed.calls)} from the priors")
    assert len(primed.calls) < len(plain.calls)
    assert primed.calls[0] == (pytest.approx(0.6), 0.5)


def test_second_point_is_a_newton_step_on_the_priors():
    stage = Stage()
    trim(stage, 3.6e9, 60e6, TUNE_RANGE, Q_RANGE, tune_start=0.5, q_start=0.7, slopes=(-1.0e9, -667e6))
    first = stage.figures(*stage.calls[0])
    tune, q = stage.calls[1]
    assert tune == pytest.approx(0.5 + (first.f0_hz - 3.6e9) / 1.0e9)
    assert q == pytest.approx(0.7 + (first.bw_hz - 60e6) / 667e6)


@pytest.mark.parametrize("slopes", [(+1.0e9, -667e6), (-1.0e9, +667e6), (-20e9, -20e9)],
                         ids=["tune-sign", "q-sign", "far-too-steep"])
def test_wrong_priors_still_converge(slopes):
    stage = Stage()
    result = trim(stage, 3.6e9, 60e6, TUNE_RANGE, Q_RANGE, q_start=0.5, slopes=slopes)
    assert_on_target(result, stage, 3.6e9, 60e6)


def test_start_on_the_unstable_side_comes_back():
    stage = Stage()
    result = trim(stage, 3.6e9, 60e6, TUNE_RANGE, Q_RANGE, q_start=1.0, slopes=(-1.0e9, -667e6))
    assert not stage.figures(*stage.calls[0]).stable
    assert_on_target(result, stage, 3.6e9, 60e6)


def test_q_waits_for_f0():
    # a bandwidth that moves strongly with tune misleads a q secant across a large tune step
    stage = Stage()
    base = stage.damping
    stage.damping = lambda tune, q: base(tune, q) * (1.0 + 3.0 * (tune - 0.6))
    result = trim(stage, 3.6e9, 60e6, TUNE_RANGE, Q_RANGE, tune_start=0.4, q_start=0.5,
                  slopes=(-1.0e9, -667e6), hold_q_hz=30e6)
    assert_on_target(result, stage, 3.6e9, 60e6)
    far = [q for tune, q in stage.calls if abs(stage.f0(tune, q) - 3.6e9) > 30e6]
    assert far and all(q == 0.5 for q in far)
