"""The tune control alone: f0 on target with the Q control held."""

import math

from qbpf.trim import F0_TOLERANCE_HZ

MAX_CALLS = 20


class FrequencyError(RuntimeError):
    """No tune setting in range puts f0 on target. ``calls`` is always set."""

    def __init__(self, message, calls):
        super().__init__(f"{message} ({calls} calls)")
        self.calls = calls


def set_frequency(measure, target, tune_range, start=None, max_calls=MAX_CALLS):
    """Find tune with f0 within tolerance of ``target``.

    ``measure(tune)`` returns AcFigures. f0 falls as tune rises. We take
    secant steps from ``start`` (mid-range by default), keep the bracket that
    the points give, and fall back to regula falsi inside it with the
    Illinois rule when a secant step leaves the bracket. Returns
    ``(tune, figures, calls)``.
    """
    low, high = tune_range
    if not low < high:
        raise ValueError(f"tune range {low} to {high} is empty")
    tune = 0.5 * (low + high) if start is None else start
    if not low <= tune <= high:
        raise ValueError(f"start {tune} must lie in the range {low} to {high}")

    calls = 0
    above = below = None  # (tune, error) with f0 above and below the target
    previous = None
    stuck = None

    while calls < max_calls:
        calls += 1
        figures = measure(tune)
        error = figures.f0_hz - target
        if not math.isfinite(error):
            raise FrequencyError(f"f0 at tune {tune:.4g} is not finite", calls)
        if abs(error) <= F0_TOLERANCE_HZ:
            return tune, figures, calls

        if error > 0.0:
            if stuck == "above" and below is not None:
                below = (below[0], 0.5 * below[1])
            above, stuck = (tune, error), "above"
        else:
            if stuck == "below" and above is not None:
                above = (above[0], 0.5 * above[1])
            below, stuck = (tune, error), "below"

        # secant from the previous point, then regula falsi within the bracket
        step = None
        if previous is not None and tune != previous[0] and error != previous[1]:
            step = tune - error * (tune - previous[0]) / (error - previous[1])
        previous = (tune, error)
        if above is not None and below is not None:
            left, right = sorted((above[0], below[0]))
            if step is None or not left < step < right:
                step = above[0] - above[1] * (below[0] - above[0]) / (below[1] - above[1])
        elif step is None:
            # f0 above target wants more tune
            step = tune + math.copysign(0.1 * (high - low), error)

        if step <= low and tune <= low:
            raise FrequencyError(f"target needs tune below {low:.4g}", calls)
        if step >= high and tune >= high:
            raise FrequencyError(f"target needs tune above {high:.4g}", calls)
        tune = min(max(step, low), high)

    raise FrequencyError("no point within tolerance", calls)
