"""Trim of centre frequency and bandwidth with the tune and Q controls."""

import math
from dataclasses import dataclass

from qbpf.acfigures import AcFigures

F0_TOLERANCE_HZ = 0.5e6
BW_TOLERANCE_HZ = 0.3e6
MAX_CALLS = 60
PROBE_FRACTION = 0.1
BRACKET_COLLAPSES = 3

# a first step from a prior slope goes at most this share of the range
PRIOR_STEP_FRACTION = 0.3


@dataclass(frozen=True)
class TrimPoint:
    """One call of the measure function. ``figures`` is None when it raised ValueError."""

    tune: float
    q: float
    figures: AcFigures | None


@dataclass(frozen=True)
class TrimResult:
    tune: float
    q: float
    figures: AcFigures
    calls: int


class TrimError(RuntimeError):
    """The trim could not reach its targets. ``best`` may be None, ``calls`` is always set."""

    def __init__(self, message, best, calls):
        super().__init__(f"{message} ({calls} calls)")
        self.best = best
        self.calls = calls


class _OutOfRange(Exception):
    pass


def _sign(value):
    return math.copysign(1.0, value)


def trim_score(point, f0_target, bw_target):
    """Worst of the two errors in units of their tolerances, infinite for unusable points."""
    figures = point.figures
    if figures is None or not figures.stable:
        return math.inf
    return max(
        abs(figures.f0_hz - f0_target) / F0_TOLERANCE_HZ,
        abs(figures.bw_hz - bw_target) / BW_TOLERANCE_HZ,
    )


def best_point(points, f0_target, bw_target):
    """The stable point closest to the targets, or None when no point is usable."""
    usable = [point for point in points if math.isfinite(trim_score(point, f0_target, bw_target))]
    if not usable:
        return None
    return min(usable, key=lambda point: trim_score(point, f0_target, bw_target))


class _Control:
    """One control steered by secant steps, bisecting inside a bracket when the secant misbehaves.

    ``record`` takes the error of the figure this control steers, measured at
    ``x``, and moves ``x`` to the next setting. An infinite error carries a
    direction only. Its sign says which side of the target the point lies on.
    """

    def __init__(self, name, low, high, start, tolerance, prior_slope=None):
        if not low < high or not low <= start <= high:
            raise ValueError(f"{name}: start {start} must lie in the range {low} to {high}")
        self.name = name
        self.low = low
        self.high = high
        self.x = start
        self.tolerance = tolerance
        self.span = high - low
        self.above = None
        self.below = None
        self.previous = None
        self.slope = None
        self.secant_move = False
        self.collapses = 0
        self.limit = math.inf
        self.prior_slope = prior_slope

        # first probe goes away from the nearer end of the range
        direction = 1.0 if start - low <= high - start else -1.0
        self.probe = direction * PROBE_FRACTION * self.span

    def record(self, error):
        x = self.x
        if error > 0.0:
            self.above = x
        else:
            self.below = x

        # secant slope from the previous point with a finite error
        stalled = False
        if math.isfinite(error):
            if self.previous is not None:
                previous_x, previous_error = self.previous
                if abs(x - previous_x) > 1e-9 * self.span:
                    self.slope = (error - previous_error) / (x - previous_x)
                stalled = self.secant_move and abs(error) > 0.5 * abs(previous_error)
            self.previous = (x, error)

        converged = abs(error) <= self.tolerance
        if not converged:
            self._drop_stale_end(x)

        target = None
        if math.isfinite(error) and self.slope:
            target = x - error / self.slope
        self.secant_move = target is not None

        if self.above is not None and self.below is not None:
            low, high = sorted((self.above, self.below))
            if converged:
                if target is None or not low <= target <= high:
                    target = x
            elif target is None or stalled or not low < target < high:
                target = 0.5 * (low + high)
                self.secant_move = False
        elif target is None:
            if converged:
                target = x
            elif math.isfinite(error) and self.prior_slope:
                step = PRIOR_STEP_FRACTION * self.span
                target = x + max(-step, min(step, -error / self.prior_slope))
            elif math.isfinite(error):
                target = x + self.probe
            elif self.slope:
                target = x - _sign(error) * _sign(self.slope) * abs(self.probe)
            else:
                # without a slope, a figure that falls as the control rises
                target = x + _sign(error) * abs(self.probe)

        # a control on target stays in range while the other one catches up
        if converged:
            target = min(max(target, self.low), self.high)
        step = max(-self.limit, min(self.limit, target - x))
        self.x = self._within_range(x, x + step)

    def _drop_stale_end(self, x):
        # The other control moves the target under a bracket, so a bracket that
        # has shrunk below the tolerance without a converged point may no longer
        # hold the target. We forget its older end and go on with secant steps.
        # When that keeps happening, the figure jumps across the target (such as
        # a tank going unstable before it gets narrow enough) and we give up.
        if self.above is None or self.below is None:
            return
        width = abs(self.above - self.below)
        too_narrow = width < 1e-9 * self.span
        if self.slope:
            too_narrow = too_narrow or width * abs(self.slope) < self.tolerance
        if too_narrow:
            self.collapses += 1
            if self.collapses >= BRACKET_COLLAPSES:
                raise _OutOfRange(f"{self.name} bracket closed at {x:.4g} without reaching the target")
            if self.above == x:
                self.below = None
            else:
                self.above = None

    def _within_range(self, x, target):
        edge_slack = 1e-12 * self.span
        if target < self.low:
            if x <= self.low + edge_slack:
                raise _OutOfRange(f"target needs {self.name} below {self.low:.4g}")
            return self.low
        if target > self.high:
            if x >= self.high - edge_slack:
                raise _OutOfRange(f"target needs {self.name} above {self.high:.4g}")
            return self.high
        return target

    def shrink(self, good_x):
        """Go halfway back toward ``good_x`` and keep later steps within that distance."""
        distance = abs(self.x - good_x)
        if distance > 0.0:
            self.limit = min(self.limit, 0.5 * distance)
        self.x = 0.5 * (self.x + good_x)


def trim(measure, f0_target, bw_target, tune_range, q_range, tune_start=None, q_start=None, slopes=None,
         hold_q_hz=None):
    """Find tune and q that put f0 and the -3 dB bandwidth on target.

    ``measure(tune, q)`` returns AcFigures. Tune steers f0 and q steers the
    bandwidth, both by secant steps taken together, because each control
    also moves the other figure a little. We learn the slopes from the
    points. The search starts at the low-Q end with ``tune_start`` (mid-range
    by default).

    A point off the stable branch counts as a bandwidth too narrow, so q
    must come down. When ``measure`` raises ValueError (no -3 dB crossing or
    a peak off the sweep), the point is kept in the count. While no call has
    succeeded we read the failure as a band too wide, because we start where
    the band is widest, and raise q. After a good point we go halfway back
    toward it and limit later steps to that distance.

    Returns TrimResult. Raises TrimError, carrying the best stable point and
    the call count, when a control would have to leave its range, when a
    bracket keeps closing without reaching the target (the stable branch
    jumps across it), or after MAX_CALLS calls.
    """
    if tune_start is None:
        tune_start = 0.5 * (tune_range[0] + tune_range[1])
    if q_start is None:
        q_start = q_range[0]
    tune_slope, q_slope = slopes if slopes is not None else (None, None)
    tune = _Control("tune", tune_range[0], tune_range[1], tune_start, F0_TOLERANCE_HZ, tune_slope)
    q = _Control("q", q_range[0], q_range[1], q_start, BW_TOLERANCE_HZ, q_slope)
    points = []
    last_good = None

    while len(points) < MAX_CALLS:
        try:
            figures = measure(tune.x, q.x)
        except ValueError:
            figures = None
        point = TrimPoint(tune.x, q.x, figures)
        points.append(point)

        # converged
        if figures is not None:
            f0_error = figures.f0_hz - f0_target
            bw_error = figures.bw_hz - bw_target if figures.stable else -math.inf
            if abs(f0_error) <= F0_TOLERANCE_HZ and abs(bw_error) <= BW_TOLERANCE_HZ:
                return TrimResult(tune=point.tune, q=point.q, figures=figures, calls=len(points))

        # next setting
        try:
            if figures is not None:
                last_good = point
                tune.record(f0_error)
                if math.isinf(bw_error) or hold_q_hz is None or abs(f0_error) <= hold_q_hz:
                    q.record(bw_error)
            elif last_good is None:
                q.record(math.inf)
            else:
                tune.shrink(last_good.tune)
                q.shrink(last_good.q)
        except _OutOfRange as exc:
            message = str(exc) if last_good is not None else "no point could be measured"
            raise TrimError(message, best_point(points, f0_target, bw_target), len(points)) from None

    raise TrimError("no point within tolerance", best_point(points, f0_target, bw_target), len(points))
